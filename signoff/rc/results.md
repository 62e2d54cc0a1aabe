# Results with wire resistance

Written by `make rc` (doc/results_table.py) from the run of 2026-12-20,
drawn cells on Magic's RC netlist, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed.

| Row | Limit | ss_hot | ss_cold | Netlist |
|---|---|---|---|---|
| rc_postamp_gain | at least 50 dB | 50.6 | 52.21 | extracted with wire resistance |
| rc_postamp_bandwidth | at least 600 MHz | 869.2 | 788.4 | extracted with wire resistance |
| rc_rectifier_noise | at most 25 mV | 23.26 | 20.9 | extracted with wire resistance |
