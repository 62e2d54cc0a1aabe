# Crossed-corner results

Written by `make crossed` (doc/results_table.py) from the run of 2026-12-20,
post-amplifier extracted, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed.

| Row | Limit | ss_wcs_1v08_m40 | ss_wcs_1v08_125 | ss_wcs_1v32_m40 | ss_wcs_1v32_125 | ss_bcs_1v08_m40 | ss_bcs_1v08_125 | ss_bcs_1v32_m40 | ss_bcs_1v32_125 | ff_wcs_1v08_m40 | ff_wcs_1v08_125 | ff_wcs_1v32_m40 | ff_wcs_1v32_125 | ff_bcs_1v08_m40 | ff_bcs_1v08_125 | ff_bcs_1v32_m40 | ff_bcs_1v32_125 | tt_1v08 | tt_1v32 | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_postamp_gain | at least 50 dB | 52.98 | 51.55 | 55.78 | 52.84 | 51.1 | 50.08 | 53.77 | 51.44 | 52.14 | 52.17 | 54.87 | 53.78 | 50.4 | 50.57 | 52.7 | 51.7 | 51.13 | 52.88 | extracted |
| x_postamp_bandwidth | at least 600 MHz | 618.8 | 694.7 | 629.4 | 728.4 | 680.1 | 760.2 | 679.9 | 785.1 | 628.8 | 735 | 640.4 | 772.3 | 688.1 | 794.1 | 690.8 | 819.2 | 695.8 | 712.8 | extracted |
| x_offset_loop_margin | at least 60 deg | 87.29 | 88.66 | 85.8 | 88.58 | 87.31 | 88.65 | 85.89 | 88.39 | 87.45 | 89.51 | 86.06 | 89.19 | 87.41 | 89.54 | 86.24 | 89.13 | 88.12 | 87.41 | extracted |
| x_bias_loop_margin | at least 60 deg | 69.69 | 76.62 | 69.17 | 77.68 | 69.97 | 75.21 | 69.51 | 75.43 | 69.38 | 72.75 | 102.3 | 105.9 | 69.7 | 71.75 | 88.65 | 97.32 | 73.56 | 74.72 | schematic |
| x_bias_startup | at most 2 us | 0.581 | 1.111 | 0 | 0 | 0 | 1.011 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0.01926 | 0 | schematic |
| x_trip_level | 150 to 220 mVpp | 180.4 | 187.1 | 185.8 | 191.4 | 182.1 | 187.5 | 187.1 | 192.3 | 186.4 | 192 | 191.6 | 196.2 | 187.7 | 191.9 | 192.5 | 196.3 | 185.2 | 189.4 | schematic |
| x_ladder_span | at least 250 mV | 269.6 | 268.7 | 329.6 | 329.6 | 269.6 | 268 | 329.6 | 329.6 | 269.8 | 270.2 | 329.8 | 330.5 | 269.8 | 270.1 | 329.8 | 331.2 | 269.6 | 329.8 | schematic |
| x_ladder_in_range | at most 5 mV | 0.4638 | 0.6607 | 0.3265 | 0.7661 | 0.4512 | 1.253 | 0.2797 | 0.8584 | 0.3388 | 1.849 | 0.4128 | 2.065 | 0.3909 | 2.461 | 0.468 | 2.806 | 0.4412 | 0.5318 | schematic |
| x_buffer_margin | at least 55 deg | 72.53 | 64.76 | 73.18 | 64.88 | 66.49 | 59.27 | 67.25 | 59.4 | 72.9 | 65.24 | 73.08 | 65.24 | 66.9 | 59.56 | 67.17 | 59.54 | 67.16 | 67.39 | schematic |
