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
d329fee on 2026-12-21, with an empty HOME, on a machine of 8 cores. Its
verdicts were SIGNOFF OPEN for `signoff/acquisition.toml` (35 of 36 spec
items met, and the four planted faults of the bias, the buffer, the
post-amplifier and the logic caught; the one item open,
`postamp_bandwidth_gate` at ss_cold, is in `signoff/pending`), and SIGNOFF
PASS for `signoff/postamp.toml`, `signoff/rssi.toml` and
`signoff/comparator.toml` (DRC, LVS, extraction, each cell's own rows, and
the post-amplifier's layout fault) and for `signoff/crossed.toml`. Every
locked row of the specification was met at every corner. The 580
measurement tests passed. The run took 39.0 minutes of wall time and 177.2
CPU-minutes (user and system time of every process it started), inside the
plan's 180 but not within the 10% reserve that the plan keeps, so the
budget stays in `signoff/pending`. After d329fee the documents, the
pending list, the netlist labels of `doc/results_table.py`, the
crossed-corner configuration outside CI and the results of `make rc` and
`make crossed` changed, the three layout scripts took one shared PCell
loop and cell writer, and the three command benches `bias_loop`,
`postamp_ac_gate` and `noise_trip` one shared entry point. The six GDS
files compared equal to the CI run's shape by shape, the three analog
configurations gave SIGNOFF PASS again in `signoff run`, the three
benches gave the CI run's figures at one corner each (`signoff sim`), and
the 580 tests passed. `.ci/run` was not repeated.

The post-amplifier, the RSSI and the comparator are simulated from their
extracted layouts in every bench that holds them: Magic's netlists with
identical unit transistors merged, shorted dummies dropped and couplings
under 0.1 fF lumped to ground (`make extracted`). The bias, ladder and
buffer are schematics with estimated wire loads, and the sweep logic runs
as the kit's standard-cell transistors in the whole-circuit benches. The
last column names what each bench simulates. The model rows come from the
Verilog-A model fitted at each corner to the blocks on transistors and run
with the RTL, and the logic rows from the RTL, the mapped gates and the
routed logic. `rectifier_noise` is an estimate from `.noise`, and the three
`noise_` rows come from a transient with a seeded noise source sized from
`.noise`, so `noise_trip_level` is an estimate too. Rows with samples give
the range over ten mismatch samples at each corner. The rows from
`trip_600mhz` on are the project's own, and the rest are the
specification's. A dash marks a corner at which the row is not judged. The
table is written by `doc/results_table.py` from the run's `spec/values.csv`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| postamp_gain | at least 50 dB | 52.19 | 51.67 | 53.1 | 52.81 | extracted |
| postamp_gain_mismatch | at least 50 dB | 51.74 to 52.7 | 51.25 to 52.05 | 52.51 to 53.71 | 52.29 to 53.4 | extracted |
| postamp_bandwidth | at least 600 MHz | 837.3 | 846.6 | 765.9 | 801.4 | extracted |
| postamp_bandwidth_stretch (stretch) | at least 900 MHz | 837.3 (missed) | 846.6 (missed) | 765.9 (missed) | 801.4 (missed) | extracted |
| postamp_swing | at least 324 mVpp | 645.1 | 615.3 | 660.3 | 672.5 | extracted |
| offset_loop_margin | at least 60 deg | 87.9 | 88.89 | 87.4 | 86.29 | extracted |
| bias_startup | at most 2 us | 0.2843 | 0.7507 | 0.6912 | 0.125 | transistors, post-amplifier, RSSI and comparator extracted |
| bias_loop_margin | at least 60 deg | 73.42 | 76.51 | 69.57 | 88.56 | transistors, post-amplifier, RSSI and comparator extracted |
| trip_level | 150 to 220 mVpp | 189.1 to 205.6 | 188.5 to 208.6 | 181.5 to 196.8 | 194 to 209.9 | extracted |
| ladder_span | at least 250 mV | 299.7 | 268.7 | 269.6 | 329.8 | schematic |
| ladder_in_range | at most 5 mV | 0.4929 | 0.6607 | 0.4638 | 0.468 | schematic |
| ladder_in_range_mismatch | at most 5 mV | 0.312 to 0.9658 | 0.6422 to 1.341 | 0.277 to 1.162 | 0.2794 to 0.8752 | schematic |
| buffer_margin | at least 55 deg | 67.32 | 64.76 | 72.53 | 67.17 | schematic |
| buffer_settling | at most 150 ns | 52.71 | 109.2 | 65.46 | 40.08 | schematic |
| acquire_typical | 4 | 4 | - | - | - | transistors, post-amplifier, RSSI and comparator extracted |
| acquire_code | 4 | 4 | 4 | 4 | 4 | transistors, post-amplifier, RSSI and comparator extracted |
| acquire_time | at most 1.1 us | 1.028 | 1.028 | 1.028 | 1.028 | transistors, post-amplifier, RSSI and comparator extracted |
| acquire_hold | 4 | 4 | 4 | 4 | 4 | transistors, post-amplifier, RSSI and comparator extracted |
| power | at most 8 mW | 6.832 | - | - | - | transistors, post-amplifier, RSSI and comparator extracted |
| model_stop_time | at most 2.25 us | 2.03 | 2.03 | 2.03 | 2.03 | model, fitted to the extracted post-amplifier, RSSI and comparator |
| model_stop_code | at most 0 | 0 | 0 | 0 | 0 | model, fitted to the extracted post-amplifier, RSSI and comparator |
| model_agreement | at most 1 dB | 0.3933 | 0.3385 | 0.4135 | 0.1387 | model, fitted to the extracted post-amplifier, RSSI and comparator |
| logic_bench | at most 0 | 0 | - | - | - | RTL with the model |
| logic_reset | at most 0 | 0 | - | - | - | gate netlist |
| flow_routing | at most 0 | 0 | - | - | - | routed logic |
| flow_setup | at least 0 ns | 24.16 | - | - | - | routed logic |
| flow_hold | at least 0 ns | 0.12 | - | - | - | routed logic |
| trip_600mhz | at most 300 mVpp | 249.4 to 271.3 | 253.6 to 282.8 | 242 to 262.9 | 252.7 to 272.1 | extracted |
| postamp_bandwidth_gate | at least 600 MHz | 649.2 | 655.5 | 583.9 (missed) | 622 | extracted, gate capacitance counted once |
| postamp_step_overshoot | at most 5 % | 2.019 | 3.287 | 3.235 | 0.8493 | extracted |
| rectifier_noise | at most 25 mV | 21.07 | 22.99 | 20.72 | 19.22 | extracted |
| reset_hold | at most 5 us | 4.069 | 4.574 | 4.824 | 3.605 | transistors, post-amplifier, RSSI and comparator extracted |
| noise_rms_agreement | 0.85 to 1.15 | 0.951 | 0.9517 | 0.9535 | 0.9521 | transistors, post-amplifier, RSSI and comparator extracted |
| noise_idle_trips | at most 0 | 0 | 0 | 0 | 0 | transistors, post-amplifier, RSSI and comparator extracted |
| noise_trip_level | at least 120 mVpp | 183.6 | 192.3 | 181.2 | 185.3 | transistors, post-amplifier, RSSI and comparator extracted |
| model_error_1g8 | at most 1 dB | 0.03124 | 0.1204 | 0.3406 | 0.02076 | model, fitted to the extracted post-amplifier, RSSI and comparator |
| logic_reset_routed | at most 0 | 0 | - | - | - | routed logic |

`postamp_bandwidth_gate` judges the post-amplifier on its extraction with
the gate-to-contact capacitance counted once (`pre_layout=1` with each
gate's coupling to its own drain and source removed), which the signed-off
netlist at `pre_layout=0` leaves out. It missed 600 MHz at ss_cold with
583.9 MHz, because the extracted RSSI's input and follower wiring loads
OUTP and OUTN with about 33 fF a side (design note 7.15). With the RSSI as
its schematic the same cell gave 612.5 MHz. The 660 MHz design target and
the 900 MHz stretch goal are missed. Gain sigma over the ten samples was
0.28, 0.22, 0.36 and 0.34 dB, and trip sigma 4.97, 6.43, 4.34 and
4.51 mVpp, at tt, ss_hot, ss_cold and ff_cold.

The model agrees with the extracted post-amplifier within 0.14 to 0.41 dB
over 300 MHz, 600 MHz and the 2 mVpp transient at 500 MHz, and within 0.02
to 0.34 dB at 1.8 GHz. It stops on the in-band code in every one of the
sixteen placements by 2.03 us, with MISS where no code is in band. The flow
routes the netlist that the benches simulate with no violation, with
24.16 ns of setup slack and 0.12 ns of hold slack over the slow and fast
corners with a 5% derate, and the reset test leaves no unknown output on
the mapped and on the routed netlist.

With wire resistance (`make rc`, Magic's RC netlists of the three drawn
cells at ss_cold and ss_hot, nominal devices, `signoff/rc/results.md`) the
post-amplifier rows hold, but the trip rises above the window: 208.6 mVpp
at 200 MHz and above 302 mVpp at 600 MHz at ss_cold, and above 224 mVpp at
200 MHz at ss_hot. Both trip rows there stay open (design note 7.16).

In the CI run the benches' wall time went 38% to the forty trip samples,
24% to the four sweeps (10.8 to 11.6 minutes each, with about ten
simulations on eight cores) and 15% to `noise_trip`. The sweep at ss_cold
now takes as long as at the other corners, since the sweep runs on KLU
(design note 4.10), and `noise_trip` runs its transient on KLU in a deck of
its own (note 4.11).

![Whole-circuit sweep at tt](doc/plots/sweep_tt.png)

The plot (`doc/plots/plot_sweep.py`, from the tt sweep folder of the same run)
shows the code stepping down from 7 every 250 ns, the buffer output following
the ladder, the envelope rising above its replica once the IF enters the band
at code 4, and DONE at the next sample. The needle in CODE at 0.58 us is
the plot reading the bits at half the supply: as 6 changes to 5, CODE1 falls
while CODE0 rises, and for about 30 ps near their crossing both are
below 0.6 V.

![Post-amplifier layout](doc/plots/postamp_layout.png)

The post-amplifier (414.67 by 181.29 um) runs its signal row left to
right from the coupling capacitors through the input stage and the gain
cells, each pair with its interdigitated loads beside it, its tails below
it and its mirror diode among them. The loop and the filter capacitor lie
in the second row.

![RSSI layout](doc/plots/rssi_layout.png)

![Comparator layout](doc/plots/comparator_layout.png)

The RSSI (502.55 by 143.37 um) and the comparator (188.99 by 40.13 um) are
drawn as one cell pair for the post-amplifier's output. Each script writes
the cell that the checks extract and a copy with the kit's no-fill shapes
for the chip (`build/layout/CELL_nofill.gds`), because Magic reads those
shapes as obstructions and drops wiring and devices under them. The
integrator places the no-fill copies, whose shapes cover the signal
devices, their wiring and the capacitors. The plots are drawn by
`doc/plots/plot_layout.py` from `make layout`.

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
