# Results with wire resistance

Written by `make rc` (doc/results_table.py) from the run of 2026-12-20,
drawn cells on Magic's RC netlist, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed.

| Row | Limit | ss_hot | ss_cold | Netlist |
|---|---|---|---|---|
| rc_postamp_gain | at least 50 dB | 51.12 | 52.91 | extracted with wire resistance |
| rc_postamp_bandwidth | at least 600 MHz | 884.8 | 801.1 | extracted with wire resistance |
| rc_rectifier_noise | at most 25 mV | 25.65 (missed) | 23.44 | extracted with wire resistance |
