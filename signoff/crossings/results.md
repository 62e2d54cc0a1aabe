# Crossed-corner results

Written by `make crossed` (doc/results_table.py) from the run of 2026-12-21,
post-amplifier, RSSI and comparator extracted, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed.

| Row | Limit | ss_wcs_1v08_m40 | ss_wcs_1v08_125 | ss_wcs_1v32_m40 | ss_wcs_1v32_125 | ss_bcs_1v08_m40 | ss_bcs_1v08_125 | ss_bcs_1v32_m40 | ss_bcs_1v32_125 | ff_wcs_1v08_m40 | ff_wcs_1v08_125 | ff_wcs_1v32_m40 | ff_wcs_1v32_125 | ff_bcs_1v08_m40 | ff_bcs_1v08_125 | ff_bcs_1v32_m40 | ff_bcs_1v32_125 | tt_1v08 | tt_1v32 | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_postamp_gain | at least 50 dB | 53.1 | 51.67 | 55.93 | 52.96 | 51.2 | 50.18 | 53.9 | 51.55 | 52.24 | 52.36 | 55 | 53.97 | 50.48 | 50.73 | 52.81 | 51.86 | 51.23 | 52.99 | extracted |
| x_postamp_bandwidth | at least 600 MHz | 765.9 | 846.6 | 833.6 | 919.1 | 767.8 | 851.8 | 793.7 | 897.2 | 773.1 | 918.6 | 836.9 | 1008 | 776.2 | 901.9 | 801.4 | 947.7 | 812.9 | 858.7 | extracted |
| x_offset_loop_margin | at least 60 deg | 87.4 | 88.89 | 85.78 | 88.79 | 87.46 | 84.66 | 85.91 | 75.73 | 87.57 | 89.91 | 86.07 | 89.57 | 87.56 | 90.01 | 86.29 | 89.52 | 88.32 | 87.53 | extracted |
| x_bias_loop_margin | at least 60 deg | 69.57 | 76.51 | 69.02 | 77.58 | 69.86 | 75.08 | 69.38 | 75.3 | 69.26 | 73 | 102.3 | 109.1 | 69.59 | 71.55 | 88.56 | 98.52 | 73.46 | 74.62 | transistors, post-amplifier, RSSI and comparator extracted |
| x_bias_startup | at most 2 us | 0.6912 | 0.7507 | 0.2388 | 0.347 | 0.6755 | 0.6461 | 0.2319 | 0.3413 | 0.2539 | 0.6952 | 0.1307 | 0.2669 | 0.2508 | 0.6242 | 0.125 | 0.2439 | 0.4266 | 0.2036 | transistors, post-amplifier, RSSI and comparator extracted |
| x_trip_level | 150 to 220 mVpp | 186.3 | 194.1 | 191.7 | 198.5 | 188.6 | 195.3 | 193.8 | 200.2 | 192.1 | 198.9 | 197.2 | 203.3 | 194 | 199.4 | 199 | 204 | 191.5 | 195.8 | extracted |
| x_ladder_span | at least 250 mV | 269.6 | 268.7 | 329.6 | 329.6 | 269.6 | 268 | 329.6 | 329.6 | 269.8 | 270.2 | 329.8 | 330.5 | 269.8 | 270.1 | 329.8 | 331.2 | 269.6 | 329.8 | schematic |
| x_ladder_in_range | at most 5 mV | 0.4638 | 0.6607 | 0.3265 | 0.7661 | 0.4512 | 1.253 | 0.2797 | 0.8584 | 0.3388 | 1.849 | 0.4128 | 2.065 | 0.3909 | 2.461 | 0.468 | 2.806 | 0.4412 | 0.5318 | schematic |
| x_buffer_margin | at least 55 deg | 72.53 | 64.76 | 73.18 | 64.88 | 66.49 | 59.27 | 67.25 | 59.4 | 72.9 | 65.24 | 73.08 | 65.24 | 66.9 | 59.56 | 67.17 | 59.54 | 67.16 | 67.39 | schematic |
