# betsweep: RSSI-assisted frequency acquisition on SG13G2

betsweep is the frequency-acquisition front end of the clock-recovery PLL in
an optical-link receiver, built from transistors on IHP SG13G2 (sg13_lv MOS,
1.08 to 1.32 V, -40 to 125 C). It sweeps the VCO coarse control down from the
top code until the mixer's IF falls inside the 600 MHz band of the
post-amplifier, then holds that code. The technique is the RSSI-assisted sweep
of W.-Z. Chen et al., "A 160-GHz Frequency-Translation Phase-Locked Loop With
RSSI Assisted Frequency Acquisition", Section II.

```
IFP/IFN --[AC]--> postamp --+--> OUTP/OUTN (PLL divider)
                   ^   |    |
                   +-LPF    +--[AC]--> rssi --ENV/ENVREF--> comparator --CMP--> sweep_logic
                                                                                   | CODE[2:0]
VCTRL (10 pF) <-- buffer <-- ladder_dac <------------------------------------------+
bias: constant-gm reference --> post-amplifier tails    IREF --> rssi, comparator, buffer
CLK, RST_N --> sweep_logic --> DONE, MISS
```

An offset-cancelled limiting post-amplifier amplifies the IF. A full-wave
rectifier with an RC envelope filter and a matched replica rectifier feed a
continuous comparator, whose threshold is a DC replica input set from IREF. The
sweep logic steps a 3-bit resistor ladder down every 250 ns, samples the
comparator just before each step, and holds the first code whose sample is
high (DONE). If code 0 passes with no high sample, MISS is asserted. A
two-stage Miller buffer drives the 10 pF loop-filter capacitor from the ladder.

The gain cells take their tails from a constant-gm reference, so gm times the
load resistance holds over the corners. Three quarters of the reference
resistor is the loads' rppd and one quarter rsil, whose higher temperature
coefficient trims the gain rise at 125 C (design note 1.13).

## 1. Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
d1f8c9b on 2026-12-20, with an empty HOME, on a machine of 8 cores. Its
three verdicts were SIGNOFF PASS for `signoff/acquisition.toml` (32 of 32
spec items, and the three planted faults of the post-amplifier, the buffer
and the logic caught), SIGNOFF PASS for `signoff/postamp.toml` (DRC, LVS,
extraction, its wiring-balance row and the layout fault) and SIGNOFF PASS
for `signoff/crossed.toml`. The 451 measurement tests passed. The run took
39.3 minutes of wall time and 152.9 CPU-minutes (user and system time of
every process it started), against the plan's 180. After d1f8c9b the
documents, the plots, the pending list and the netlist labels of
`doc/results_table.py` changed, and the model's decks share one block for
the divider, RSSI and comparator. That last change was checked with the
`model` bench at tt, which gave the same card and figures as the CI run,
and `.ci/run` was not repeated.

The post-amplifier is simulated from its extracted layout in every bench
that holds it: Magic's netlist with its identical unit transistors merged
and couplings under 0.1 fF lumped to ground (`make extracted`). The bias,
RSSI, comparator, ladder and buffer are schematics with estimated wire
loads, and the sweep logic runs as the kit's standard-cell transistors in
the whole-circuit benches. The last column names what each bench simulates.
The model rows come from the Verilog-A model fitted at each corner to the
blocks on transistors and run with the RTL, and the logic rows from the
RTL, the mapped gates and the routed logic. `rectifier_noise` is an
estimate from `.noise`, and the three `noise_` rows come from a transient
with a seeded noise source sized from `.noise`, so `noise_trip_level` is an
estimate too. Rows with samples give the range over ten mismatch samples at
each corner. The last six rows are the project's own, and the rest are the
specification's. A dash marks a corner at which the row is not judged. The
table is written by `doc/results_table.py` from the run's `spec/values.csv`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| postamp_gain | at least 50 dB | 52.09 | 51.55 | 52.98 | 52.7 | extracted |
| postamp_gain_mismatch | at least 50 dB | 51.71 to 52.52 | 51.23 to 51.92 | 52.47 to 53.53 | 52.21 to 53.2 | extracted |
| postamp_bandwidth | at least 600 MHz | 704.9 | 694.7 | 618.8 | 690.8 | extracted |
| postamp_bandwidth_stretch (stretch) | at least 900 MHz | 704.9 (missed) | 694.7 (missed) | 618.8 (missed) | 690.8 (missed) | extracted |
| postamp_swing | at least 324 mVpp | 621.2 | 589 | 632.8 | 651.1 | extracted |
| offset_loop_margin | at least 60 deg | 87.75 | 88.66 | 87.29 | 86.24 | extracted |
| bias_startup | at most 2 us | 0 | 1.111 | 0.581 | 0 | transistors, post-amplifier extracted |
| bias_loop_margin | at least 60 deg | 73.51 | 76.62 | 69.69 | 88.65 | transistors, post-amplifier extracted |
| trip_level | 150 to 220 mVpp | 177.4 to 193.9 | 177.9 to 198 | 169.9 to 185.8 | 181.5 to 197.9 | schematic |
| ladder_span | at least 250 mV | 299.7 | 268.7 | 269.6 | 329.8 | schematic |
| ladder_in_range | at most 5 mV | 0.4929 | 0.6607 | 0.4638 | 0.468 | schematic |
| ladder_in_range_mismatch | at most 5 mV | 0.2274 to 1.405 | 0.6891 to 2.09 | 0.498 to 2.058 | 0.1929 to 1.358 | schematic |
| buffer_margin | at least 55 deg | 67.32 | 64.76 | 72.53 | 67.17 | schematic |
| buffer_settling | at most 150 ns | 52.71 | 109.2 | 65.46 | 40.08 | schematic |
| acquire_typical | 4 | 4 | - | - | - | transistors, post-amplifier extracted |
| acquire_code | 4 | 4 | 4 | 4 | 4 | transistors, post-amplifier extracted |
| acquire_time | at most 1.1 us | 1.028 | 1.028 | 1.028 | 1.028 | transistors, post-amplifier extracted |
| acquire_hold | 4 | 4 | 4 | 4 | 4 | transistors, post-amplifier extracted |
| power | at most 8 mW | 6.824 | - | - | - | transistors, post-amplifier extracted |
| model_stop_time | at most 2.25 us | 2.03 | 2.03 | 2.03 | 2.03 | model, fitted to the extracted post-amplifier |
| model_stop_code | at most 0 | 0 | 0 | 0 | 0 | model, fitted to the extracted post-amplifier |
| model_agreement | at most 1 dB | 0.1525 | 0.09049 | 0.1094 | 0.2306 | model, fitted to the extracted post-amplifier |
| logic_bench | at most 0 | 0 | - | - | - | RTL with the model |
| logic_reset | at most 0 | 0 | - | - | - | gate netlist |
| flow_routing | at most 0 | 0 | - | - | - | routed logic |
| flow_setup | at least 0 ns | 24.18 | - | - | - | routed logic |
| flow_hold | at least 0 ns | 0.12 | - | - | - | routed logic |
| trip_600mhz | at most 300 mVpp | 228.9 to 250.8 | 232.7 to 261 | 223.7 to 245.6 | 233.6 to 254.6 | schematic |
| rectifier_noise | at most 25 mV | 20.96 | 22.92 | 20.2 | 19.13 | extracted |
| reset_hold | at most 5 us | 3.976 | 4.473 | 4.719 | 3.506 | transistors, post-amplifier extracted |
| noise_rms_agreement | 0.85 to 1.15 | 0.9557 | 0.9566 | 0.9603 | 0.9564 | transistors, post-amplifier extracted |
| noise_idle_trips | at most 0 | 0 | 0 | 0 | 0 | transistors, post-amplifier extracted |
| noise_trip_level | at least 120 mVpp | 169.7 | 182.6 | 174.2 | 177.2 | transistors, post-amplifier extracted |

The extracted bandwidth at ss_cold, 618.8 MHz, meets the 600 MHz limit and
misses the 660 MHz design target of the plan. The bandwidth stretch goal of
900 MHz is missed at every corner. The two crossed corners that needed
mending are held by `signoff/crossed.toml`, and all eighteen crossed
conditions pass in `signoff/crossings/results.md`, written by `make crossed`
on the same design before the CI run.

The model agrees with the extracted post-amplifier within 0.09 to 0.23 dB at
500 MHz, and it stops on the in-band code in every one of the sixteen
placements (in-band IF at 300 and 600 MHz) by 2.03 us, with MISS where no
code is in band. The flow routes the logic with no violation, with 24.18 ns
of setup slack and 0.12 ns of hold slack over the slow and fast corners with
a 5% derate. The datasheet, `doc/datasheet.rst`, gives the model's
parameters at each corner and the curves of the same run.

In that run the whole-circuit sweep took 8.9, 8.9, 22.3 and 9.8 minutes of
wall time at tt, ss_hot, ss_cold and ff_cold, one ngspice thread each with
the whole machine busy. Measured with two runs at once on a shared machine
while designing, it took 12.1 CPU-minutes at tt and 21.8 at ss_cold, against
a budget of 12. A trip sample took 36 s at tt and 60 s at ff_cold against
40 s. Both budgets stay open in `signoff/pending`. The model bench took 126
to 139 s of ngspice CPU a corner in the CI run, and about 120 s with two
runs at once while designing, against 3 minutes.

![Whole-circuit sweep at tt](doc/plots/sweep_tt.png)

The plot (`doc/plots/plot_sweep.py`, from the tt sweep folder of the same run)
shows the code stepping down from 7 every 250 ns, the buffer output following
the ladder, the envelope rising above its replica once the IF enters the band
at code 4, and DONE at the next sample. The needle in CODE at 0.58 us is
the plot reading the bits at half the supply: as 6 changes to 5, CODE1 falls
while CODE0 rises, and for about 30 ps near their crossing both are
below 0.6 V.

![Post-amplifier layout](doc/plots/postamp_layout.png)

The post-amplifier layout (`doc/plots/plot_layout.py`, from `make layout`)
measures 382.65 by 173.29 um. The signal row runs left to right from the
coupling capacitors through the input stage and the gain cells, each pair
with its loads inside its tap ring and its tail rows below. The three
squares of the filter capacitor lie over the tails of the first three
stages, and the loop with its resistors lies in the second row.

## 2. Ports

The top cell `frontend` (circuits/frontend.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IFP, IFN | input | mixer IF, AC-coupled inside |
| IREF | input | 10 uA reference current sunk by the IP |
| CLK | input | 32 MHz sweep clock |
| RST_N | input | asynchronous reset, active low, released synchronously |
| VCTRL | output | VCO coarse control into the 10 pF loop-filter capacitor |
| OUTP, OUTN | output | limited IF to the PLL divider |
| CODE2, CODE1, CODE0 | output | present ladder code |
| DONE, MISS | output | acquisition result, held until reset |

RST_N must stay low for at least 5 us after VDD first reaches 90% of its final
value, so that the bias, the offset loop and the detector have settled before
the first comparator sample. The `power_up` bench ramps VDD over 10 us with no
signal and holds the settling time of the post-amplifier output and the
detector to that figure (row `reset_hold`).

## 3. Running

The whole circuit sweeps at the typical corner, on transistors with the logic
as kit cells, and prints the held code and the stop time:

    make sweep

The post-amplifier, the RSSI and the comparator are drawn by scripts from
the kit's PCells. `make layout` writes `build/layout/CELL.gds` for each, and
`make extracted` extracts each with Magic and merges its identical unit
transistors into `build/layout/CELL_reduced.spice`, which every bench of
`signoff/acquisition.toml` simulates in place of the schematic.

    make extracted

The Verilog-A model of the post-amplifier, RSSI and comparator
(`model/frontend.va`) is compiled by OpenVAF, and the sweep logic is compiled
by Icarus for ngspice's `d_cosim`, with

    make model

The `model` bench characterises the blocks at a corner, fits the model's
parameters and runs the model with the logic, ladder and buffer over every
placement of the in-band code.

The sweep logic has three benches of its own: `logic` (the RTL in Icarus
around the model, which it fits to the blocks at tt in its own run,
self-checking against the timing of the sweep), `logic_reset`
(the mapped gates in Icarus with the kit's cell models, from power-up with an
unknown state) and `flow` (`flow/run.py`, the kit's stock OpenROAD flow at the
slow and fast corners with a 5% derate). Each runs alone with, for example,

    signoff sim signoff/acquisition.toml flow

Each block's shortest bench also runs at eighteen crossed conditions of
process, passives, supply and temperature, outside CI, and the results,
failures included, are written to `signoff/crossings/results.md`:

    make crossed

The short benches of the drawn cells (`postamp_ac`, `postamp_noise` and
`trip`) also run on Magic's RC netlists at ss_cold and ss_hot, outside CI,
with the results, failures included, in `signoff/rc/results.md`. The kit's
own DRC (with density and antenna, on each cell's no-fill copy) and KLayout
LVS run on every drawn cell with

    make rc
    make kit

The tests (build from source, measurement tests, `signoff run` on each
configuration in `signoff/`, and the pending list) run with

    make check

which is what `.ci/run` calls after installing what it needs. `signoff` is a
tool that the project needs and does not contain. Only SIGNOFF PASS on its last
line is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. The project also needs ngspice with `d_cosim`, Yosys,
Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, KLayout, Magic and Netgen, and the IHP SG13G2 PDK in
`$PDK_ROOT`.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics at
every corner and its curves, drawn by `doc/plots/plot_datasheet.py` from the
sign-off folder of one CI run.

## 4. Files

The folders are laid out as below.

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the top `frontend.spice` |
| `rtl/`, `flow/` | sweep logic, its synthesis script, the netlist writer and the OpenROAD flow script |
| `model/` | Verilog-A model, its characterisation and sweep bench, and the IF mapping |
| `benches/` | ngspice decks, one a bench, and the bench models in `fixture.inc` |
| `measure/` | measurements of the benches, with tests in `tests/`, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `sizing/` | gm/ID and delay tables built in ngspice (`make sizing`) |
| `layout/` | layout scripts of the post-amplifier, RSSI and comparator, their shared drawing module, the unit merge of their extractions and the CDL writer for the kit's LVS |
| `signoff/` | locked limits, configurations (`acquisition`, `postamp`, `rssi`, `comparator`, `crossed`), shared bench list, pending list, and the crossed-corner configuration with its record in `crossings/` |
| `doc/` | datasheet, design review, design notes, the results table writer and the plots with their scripts |

The mapped sweep logic is not committed. `make logic` synthesises
`rtl/sweep_logic.sv` onto sg13g2_stdcell with Yosys and writes it as a SPICE
netlist of kit cells (`flow/netlist_spice.py`), which `circuits/frontend.spice`
includes.
