# Results with wire resistance

Written by `make rc` (doc/results_table.py) from the run of 2026-12-21,
drawn cells on Magic's RC netlist, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed.

| Row | Limit | ss_hot | ss_cold | Netlist |
|---|---|---|---|---|
| rc_postamp_gain | at least 50 dB | 50.61 | 52.21 | extracted with wire resistance |
| rc_postamp_bandwidth | at least 600 MHz | 819 | 743.7 | extracted with wire resistance |
| rc_rectifier_noise | at most 25 mV | 20.63 | 18.69 | extracted with wire resistance |
| rc_trip_level | 150 to 220 mVpp | not run | not run | not built |
| rc_trip_600mhz | at most 300 mVpp | not run | not run | not built |
