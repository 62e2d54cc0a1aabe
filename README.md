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

## 1. Results

RESULTS_TABLE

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

The tests (build from source, measurement tests, `signoff run` on each
configuration in `signoff/`, and the pending list) run with

    make check

which is what `.ci/run` calls after installing what it needs. `signoff` is a
tool that the project needs and does not contain. Only SIGNOFF PASS on its last
line is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 4. Files

The folders are laid out as below.

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the top `frontend.spice` |
| `rtl/`, `flow/` | sweep logic, its synthesis script and the netlist writer |
| `benches/` | ngspice decks, one a bench, and the bench models in `fixture.inc` |
| `measure/` | measurements of the benches, with tests in `tests/` |
| `sizing/` | gm/ID and delay tables built in ngspice (`make sizing`) |
| `signoff/` | locked limits, configuration, pending list |
| `doc/` | design review and design notes |

The mapped sweep logic is not committed. `make logic` synthesises
`rtl/sweep_logic.sv` onto sg13g2_stdcell with Yosys and writes it as a SPICE
netlist of kit cells (`flow/netlist_spice.py`), which `circuits/frontend.spice`
includes.
