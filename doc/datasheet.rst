.. ============================================================================
.. datasheet.rst  acquisition front end on SG13G2
.. ============================================================================

=======================================================
betsweep: RSSI-Assisted Frequency Acquisition Front End
=======================================================

1. Description
==============

betsweep acquires the frequency of the clock-recovery PLL of an optical-link
receiver before phase tracking starts. It is built from transistors on IHP
SG13G2 (sg13_lv MOS) for 1.08 to 1.32 V and -40 to 125 C. A 3-bit resistor
ladder sets the VCO coarse control through a unity-gain buffer into the 10 pF
loop-filter capacitor. The sweep logic starts at the top code and steps down
every 250 ns. The mixer IF is amplified by an offset-cancelled limiting
post-amplifier, whose output also clocks the PLL divider. A full-wave
rectifier with an RC envelope filter, a matched replica rectifier and a
continuous comparator decide whether the output is large enough for the
divider. The logic samples the comparator just before each step, holds the
first code whose sample is high and asserts DONE. If code 0 passes with no
high sample, code 0 is held and MISS is asserted.

The technique is the RSSI-assisted sweep of W.-Z. Chen et al., "A 160-GHz
Frequency-Translation Phase-Locked Loop With RSSI Assisted Frequency
Acquisition", Section II. Section 12 lists what changed from that design.

2. Block Diagram
================

The signal path and the sweep loop are drawn below.

::

    IFP/IFN --[AC]--> postamp --+--> OUTP/OUTN (PLL divider)
                       ^   |    |
                       +-LPF    +--[AC]--> rssi --ENV/ENVREF--> comparator --CMP--> sweep_logic
                                                                                       | CODE[2:0]
    VCTRL (10 pF) <-- buffer <-- ladder_dac <------------------------------------------+
    bias: constant-gm reference --> post-amplifier tails    IREF --> rssi, comparator, buffer
    CLK, RST_N --> sweep_logic --> DONE, MISS

Each block is one subcircuit in ``circuits/``, and the sweep logic is
``rtl/sweep_logic.sv`` mapped onto sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Contents
     - Budget at tt
   * - ``postamp``
     - AC-coupled input, offset-cancelling input stage, five resistively
       loaded NMOS gain cells, RC low-pass feedback with a 20 pF capacitor.
       Drawn and extracted.
     - 5 mA
   * - ``bias``
     - constant-gm reference with rppd and rsil matched to the loads, drain
       equaliser, start-up, mirrors from IREF
     - 0.15 mA
   * - ``rssi``
     - two-pole low-pass near 500 MHz, signal and replica full-wave
       rectifiers with RC envelopes of 15 to 25 ns
     - 0.4 mA
   * - ``comparator``
     - continuous two-stage comparator with about 5% hysteresis
     - 0.1 mA
   * - ``ladder_dac``
     - rppd string with taps at VDD x (0.10 + k/28), NMOS switch tree
     - 0.02 mA
   * - ``buffer``
     - PMOS-input two-stage Miller OTA in unity gain
     - 0.15 mA
   * - ``sweep_logic``
     - reset and comparator synchronisers, divide-by-8 prescaler, code,
       DONE and MISS registers
     - 0.05 mA

3. Ports
========

The top cell ``frontend`` (``circuits/frontend.spice``) has the ports below.
All logic levels are CMOS at VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain
   * - IFP, IFN
     - input
     - mixer IF, AC-coupled inside the IP
   * - IREF
     - input
     - 10 uA constant-V/R reference current, sunk by the IP
   * - CLK
     - input
     - 32 MHz sweep clock
   * - RST_N
     - input
     - asynchronous reset, active low, released synchronously
   * - VCTRL
     - output
     - VCO coarse control, drives the 10 pF loop-filter capacitor
   * - OUTP, OUTN
     - output
     - limited IF to the PLL divider
   * - CODE2, CODE1, CODE0
     - output
     - present ladder code
   * - DONE, MISS
     - output
     - acquisition result, held until reset

4. Operating Conditions
=======================

The IP is specified under the conditions below. Every figure of Section 5 was
taken at the four corners of the table that follows it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Supply VDD
     - 1.08 to 1.32 V
     - 1.20 V typical
   * - Temperature
     - -40 to 125 C
     -
   * - IREF
     - 10 uA
     - 0.6 V across a 60 kohm rppd resistor of the same die
   * - CLK
     - 32 MHz
     - 31.25 ns period
   * - Load on VCTRL
     - 10 pF
     - loop-filter MIM
   * - Load on OUTP, OUTN
     - 25 fF each
     - divider input
   * - IF at IFP, IFN
     - 2 mVpp differential at 300 MHz in band
     - from 100 ohm per side
   * - RST_N low after power-up
     - at least 5 us
     - from VDD at 90% of its final value

RST_N must stay low for 5 us after the supply first reaches 90% of its final
value, so that the bias, the offset loop and the detector have settled before
the first comparator sample. The ``power_up`` bench ramps VDD over 10 us with
no signal and holds the settling time of the post-amplifier output and the
detector to that figure (row ``reset_hold``).

The corners are listed below. The slow corners take the kit's worst-case
resistors and capacitors, and the fast corner its best-case ones.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Passives
     - VDD
     - Temperature
   * - tt
     - typical
     - typical
     - 1.20 V
     - 27 C
   * - ss_hot
     - slow
     - worst case
     - 1.08 V
     - 125 C
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - -40 C
   * - ff_cold
     - fast
     - best case
     - 1.32 V
     - -40 C

5. Electrical Characteristics
=============================

The table below gives every row of the specification and the project's own
rows at the four corners, from the CI run of d329fee on 2026-12-21
(``.ci/run`` on a clean clone, ``doc/results_table.py`` on the run's
``spec/values.csv``). Rows with mismatch samples give the range over ten
fixed-seed samples at each corner. The last column names the netlist that
the row's bench simulates. The post-amplifier, RSSI and comparator are
their extracted layouts in every bench that holds them, the bias, ladder
and buffer are schematics with estimated wire loads, and the sweep logic in
the whole-circuit benches is the kit's standard-cell transistors. A dash
marks a corner at which a row is not judged. The noise rows are estimates:
``rectifier_noise`` integrates ``.noise``, and the ``noise_`` rows come from
a transient with a seeded noise source sized from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Netlist
   * - postamp_gain
     - at least 50 dB
     - 52.19
     - 51.67
     - 53.1
     - 52.81
     - extracted
   * - postamp_gain_mismatch
     - at least 50 dB
     - 51.74 to 52.7
     - 51.25 to 52.05
     - 52.51 to 53.71
     - 52.29 to 53.4
     - extracted
   * - postamp_bandwidth
     - at least 600 MHz
     - 837.3
     - 846.6
     - 765.9
     - 801.4
     - extracted
   * - postamp_bandwidth_stretch (stretch)
     - at least 900 MHz
     - 837.3 (missed)
     - 846.6 (missed)
     - 765.9 (missed)
     - 801.4 (missed)
     - extracted
   * - postamp_swing
     - at least 324 mVpp
     - 645.1
     - 615.3
     - 660.3
     - 672.5
     - extracted
   * - offset_loop_margin
     - at least 60 deg
     - 87.9
     - 88.89
     - 87.4
     - 86.29
     - extracted
   * - bias_startup
     - at most 2 us
     - 0.2843
     - 0.7507
     - 0.6912
     - 0.125
     - transistors, post-amplifier, RSSI and comparator extracted
   * - bias_loop_margin
     - at least 60 deg
     - 73.42
     - 76.51
     - 69.57
     - 88.56
     - transistors, post-amplifier, RSSI and comparator extracted
   * - trip_level
     - 150 to 220 mVpp
     - 189.1 to 205.6
     - 188.5 to 208.6
     - 181.5 to 196.8
     - 194 to 209.9
     - extracted
   * - ladder_span
     - at least 250 mV
     - 299.7
     - 268.7
     - 269.6
     - 329.8
     - schematic
   * - ladder_in_range
     - at most 5 mV
     - 0.4929
     - 0.6607
     - 0.4638
     - 0.468
     - schematic
   * - ladder_in_range_mismatch
     - at most 5 mV
     - 0.312 to 0.9658
     - 0.6422 to 1.341
     - 0.277 to 1.162
     - 0.2794 to 0.8752
     - schematic
   * - buffer_margin
     - at least 55 deg
     - 67.32
     - 64.76
     - 72.53
     - 67.17
     - schematic
   * - buffer_settling
     - at most 150 ns
     - 52.71
     - 109.2
     - 65.46
     - 40.08
     - schematic
   * - acquire_typical
     - 4
     - 4
     - -
     - -
     - -
     - transistors, post-amplifier, RSSI and comparator extracted
   * - acquire_code
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, post-amplifier, RSSI and comparator extracted
   * - acquire_time
     - at most 1.1 us
     - 1.028
     - 1.028
     - 1.028
     - 1.028
     - transistors, post-amplifier, RSSI and comparator extracted
   * - acquire_hold
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, post-amplifier, RSSI and comparator extracted
   * - power
     - at most 8 mW
     - 6.832
     - -
     - -
     - -
     - transistors, post-amplifier, RSSI and comparator extracted
   * - model_stop_time
     - at most 2.25 us
     - 2.03
     - 2.03
     - 2.03
     - 2.03
     - model, fitted to the extracted post-amplifier, RSSI and comparator
   * - model_stop_code
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - model, fitted to the extracted post-amplifier, RSSI and comparator
   * - model_agreement
     - at most 1 dB
     - 0.3933
     - 0.3385
     - 0.4135
     - 0.1387
     - model, fitted to the extracted post-amplifier, RSSI and comparator
   * - logic_bench
     - at most 0
     - 0
     - -
     - -
     - -
     - RTL with the model
   * - logic_reset
     - at most 0
     - 0
     - -
     - -
     - -
     - gate netlist
   * - flow_routing
     - at most 0
     - 0
     - -
     - -
     - -
     - routed logic
   * - flow_setup
     - at least 0 ns
     - 24.16
     - -
     - -
     - -
     - routed logic
   * - flow_hold
     - at least 0 ns
     - 0.12
     - -
     - -
     - -
     - routed logic
   * - trip_600mhz
     - at most 300 mVpp
     - 249.4 to 271.3
     - 253.6 to 282.8
     - 242 to 262.9
     - 252.7 to 272.1
     - extracted
   * - postamp_bandwidth_gate
     - at least 600 MHz
     - 649.2
     - 655.5
     - 583.9 (missed)
     - 622
     - extracted, gate capacitance counted once
   * - postamp_step_overshoot
     - at most 5 %
     - 2.019
     - 3.287
     - 3.235
     - 0.8493
     - extracted
   * - rectifier_noise
     - at most 25 mV
     - 21.07
     - 22.99
     - 20.72
     - 19.22
     - extracted
   * - reset_hold
     - at most 5 us
     - 4.069
     - 4.574
     - 4.824
     - 3.605
     - transistors, post-amplifier, RSSI and comparator extracted
   * - noise_rms_agreement
     - 0.85 to 1.15
     - 0.951
     - 0.9517
     - 0.9535
     - 0.9521
     - transistors, post-amplifier, RSSI and comparator extracted
   * - noise_idle_trips
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - transistors, post-amplifier, RSSI and comparator extracted
   * - noise_trip_level
     - at least 120 mVpp
     - 183.6
     - 192.3
     - 181.2
     - 185.3
     - transistors, post-amplifier, RSSI and comparator extracted
   * - model_error_1g8
     - at most 1 dB
     - 0.03124
     - 0.1204
     - 0.3406
     - 0.02076
     - model, fitted to the extracted post-amplifier, RSSI and comparator
   * - logic_reset_routed
     - at most 0
     - 0
     - -
     - -
     - -
     - routed logic

Over the ten mismatch samples the gain sigma was 0.28, 0.22, 0.36 and
0.34 dB at tt, ss_hot, ss_cold and ff_cold, against 0.4 dB in the plan, and
the trip sigma 4.97, 6.43, 4.34 and 4.51 mVpp, against 10 mVpp. The supply
power at tt, with the bench excluded, is 6.83 mW.

The post-amplifier's bandwidth with the gate-to-contact capacitance counted
once (``postamp_bandwidth_gate``) misses 600 MHz at ss_cold, at 583.9 MHz,
because the extracted RSSI's input wiring loads its outputs. That row and
the 660 MHz design target stay open, and the 900 MHz stretch goal is missed
at every corner.

6. Acquisition Timing
=====================

The sweep runs from CLK. RST_N asserts at once and is released through a
two-stage synchroniser, and a divide-by-8 prescaler gives a step every
250 ns counted from the release. At each step the comparator, synchronised
in a second two-stage synchroniser and so sampled one to two clock periods
before the step, decides between holding and stepping. The events follow
the table below, where T is the clock period of 31.25 ns.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time after the RST_N release
   * - code 7 held during reset
     - before 0
   * - steps to codes 6, 5, 4 and on
     - 250, 500, 750 ns and on, each plus up to T
   * - DONE for in-band code k
     - 250 x (8 - k) ns plus up to T
   * - MISS with no code in band
     - 2000 ns plus up to T

Within each step the buffer moves VCTRL by one LSB and settles, the
envelope rises within its time constant and the comparator responds, which
leaves about 60 ns before the sample. The bench places the in-band code with
the mixer of the plan, f_IF = abs(300 MHz + 1.5 GHz x (VCTRL - V_k) / (VDD/28))
with V_k the tap of the in-band code k, and an IF of 2 mVpp / (1 + (f_IF /
1 GHz)^2).

On transistors, with the in-band code three below the top (code 4), the
whole circuit held code 4 with DONE at 1.028 us after the release at every
corner (``sweep``), against 1.1 us. The model, run with the RTL and the
transistor ladder, buffer and bias, held the in-band code in all sixteen
placements at every corner, the latest DONE (code 0) at 2.030 us against
2.25 us, and ended with MISS at code 0 where no code was in band
(``model``). Section 7 shows both sweeps at tt.

7. Typical Curves
=================

The curves below are drawn by ``doc/plots/plot_datasheet.py`` and
``doc/plots/plot_sweep.py`` from the sign-off folder of the same CI run.

.. figure:: plots/gain_corners.png

   Gain of the extracted post-amplifier against frequency at the four
   corners (``postamp_ac``). The dotted lines mark 50 dB and 600 MHz.

.. figure:: plots/trip_samples.png

   Trip of the RSSI and comparator over the ten mismatch samples of each
   corner, as post-amplifier output amplitude, at 200 MHz (filled) and
   600 MHz (open) (``trip``). The band marks the limit of 150 to 220 mVpp
   at 200 MHz.

.. figure:: plots/sweep_tt.png

   Whole-circuit sweep at tt on transistors (``sweep``): the code steps
   down from 7 every 250 ns, VCTRL follows the ladder, the envelope rises
   above its replica once the IF enters the band at code 4, and DONE is
   asserted at the next sample.

.. figure:: plots/model_sweep_tt.png

   The model's sweep at tt over the eight in-band placements at 300 MHz and
   the case with no code in band (``model``). Dots mark DONE. The time
   axis starts at the operating point, and RST_N is released at 50 ns.

8. Behavioural Model
====================

The post-amplifier, RSSI and comparator share one Verilog-A module,
``model/frontend.va``, compiled by OpenVAF. It takes the IF as a
differential amplitude A (Vpp) and a frequency f, as the bench's mixer
gives them, and no carrier, so that a run over every placement takes
minutes. Its equations are

.. math::

   G(f) = \frac{10^{G_{dB}/20}}{\left(1 + (f/f_p)^{2s}\right)^{n/(2s)}},\qquad
   f_p = \frac{f_{3dB}}{\left(2^{s/n} - 1\right)^{1/(2s)}}

   V_{out} = S \tanh\!\left(\frac{G(f)\,A}{S}\right),\qquad
   r = \left(\frac{V_{out}}{\left(1 + (f/f_c)^2\right) V_{trip}}\right)^{k}

   \tau_{env}\,\frac{de}{dt} = r - e,\qquad
   \frac{t_{cmp}}{\ln 2}\,\frac{dy}{dt} = \tanh\big(m\,(x + y)\big) - y

where n poles with a knee of sharpness s place the chain 3 dB down at
f_3dB (s = 1 is n equal real poles, and a larger s bends the response more
sharply, as the neutralised chain does), S is the limited swing, f_c the two-pole corner of the RSSI low-pass, V_trip the
post-amplifier output at which the comparator trips at low frequency, k the
rectifier law and e the envelope over the replica's level. The comparator's
state y switches up at e = 1 and down at the envelope of
V_trip (1 - hyst), through x, a linear map of e. The slope m = 20 makes the
state bistable, and CMP is VDD (1 + y)/2. The model is continuous in time,
with no event functions.

The ``model`` bench fits these parameters at each corner from the blocks on
transistors, through the same netlists as every other bench: the gain, n,
f_p and s from ten points of the extracted post-amplifier's AC sweep between
50 MHz and 2.7 GHz, for the least worst error over them, the
swing from a 20 mVpp input at 500 MHz, the trip from amplitude staircases at
200 and 600 MHz (whose ratio gives f_c), the law and the envelope's time
constant from the detector, and the hysteresis and the delay from the
comparator alone. It then runs the model with the sweep logic in Icarus,
the transistor ladder, buffer and bias, and the 10 pF capacitor, over the
sixteen in-band placements (in-band IF at 300 and 600 MHz) and a case with no
code in band. Its figures are held by the rows ``model_stop_time``,
``model_stop_code`` and ``model_agreement``. The agreement is the worst
error over 300 MHz, 600 MHz and the 2 mVpp transient at 500 MHz, none of
which the fit uses, and the error at 1.8 GHz, where the code above the
in-band one sits, is held by the project's row ``model_error_1g8``. The
parameters fitted in the final CI run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 11 11 11 11

   * - Parameter
     - Meaning
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain_db
     - low-frequency gain
     - dB
     - 51.74
     - 50.86
     - 52.19
     - 52.14
   * - f3db
     - -3 dB frequency
     - MHz
     - 927.4
     - 971.0
     - 900.7
     - 900.6
   * - npole
     - pole count
     - 
     - 9.13
     - 7.23
     - 7.20
     - 11.64
   * - sharp
     - sharpness of the knee
     - 
     - 1.5
     - 2
     - 2
     - 1.25
   * - swing
     - limited swing (20 mVpp in)
     - mVpp
     - 1211
     - 1173
     - 1057
     - 1274
   * - rssi_fc
     - RSSI low-pass corner
     - MHz
     - 1028
     - 995
     - 985
     - 1048
   * - trip
     - trip at low frequency
     - mVpp
     - 185.5
     - 186.0
     - 178.0
     - 191.3
   * - -
     - trip at 200 MHz (staircase)
     - mVpp
     - 192.5
     - 193.5
     - 185.4
     - 198.3
   * - -
     - trip at 600 MHz (staircase)
     - mVpp
     - 248.7
     - 253.6
     - 244.1
     - 254.0
   * - law
     - rectifier law
     - 
     - 1.986
     - 1.998
     - 1.956
     - 1.968
   * - tau_env
     - envelope time constant
     - ns
     - 24.7
     - 29.6
     - 27.0
     - 21.7
   * - hyst
     - hysteresis, share of the trip
     - %
     - 11.0
     - 15.4
     - 8.1
     - 6.9
   * - -
     - comparator hysteresis at its input
     - mV
     - 10.73
     - 8.44
     - 11.90
     - 11.00
   * - t_cmp
     - comparator delay, 10 mV overdrive
     - ns
     - 13.20
     - 16.83
     - 15.84
     - 10.73
   * - -
     - agreement (300 MHz, 600 MHz, 2 mVpp at 500 MHz)
     - dB
     - 0.393
     - 0.339
     - 0.414
     - 0.139
   * - -
     - error at 1.8 GHz
     - dB
     - 0.031
     - 0.120
     - 0.341
     - 0.021
   * - -
     - latest DONE, sixteen placements
     - us
     - 2.030
     - 2.030
     - 2.030
     - 2.030
   * - -
     - misplaced placements
     - 
     - 0
     - 0
     - 0
     - 0

9. Layout of the Post-Amplifier
===============================

The post-amplifier with its offset loop is one cell, drawn by
``layout/postamp.py`` from the kit's PCells, placed and wired with gdstk,
with every size read from the schematic. The signal runs left to right in
one row, from the coupling capacitors and the input stage through the five
gain cells, each pair with its load resistors beside it and its tail below
it. The three squares of the 20 pF filter capacitor lie over the tails of
the first three stages, and the filter and sense resistors and the loop
amplifier fill a second row below the chain. The P and N wires of every
differential node are drawn alike, so that their extracted capacitances
agree within 1 fF.

.. figure:: plots/postamp_layout.png

   Layout of the post-amplifier, 414.67 by 181.29 um.

``signoff/postamp.toml`` holds the drawn cell: DRC with no violation, an
LVS match, Magic's extraction, and the largest P-N difference of extracted
capacitance, 0.85 fF against 1 fF, in ``signoff run signoff/postamp.toml`` on
the cell of design note 5.26. The
whole-circuit benches take Magic's netlist with its identical unit
transistors merged (``layout/reduce.py``). On the first drawn cell the
merged netlist gave the same gain and bandwidth as Magic's full netlist at
tt and ss_cold (design note 5.9). That comparison was not repeated on the
present layout.

10. Layout of the RSSI and Comparator
=====================================

The RSSI and the comparator are two cells, drawn by ``layout/rssi.py`` and
``layout/comparator.py`` from the kit's PCells with every size read from the
schematics, and placed side by side at the post-amplifier's output with the
comparator at the RSSI's right edge. Each cell is a row of device blocks
below one horizontal routing channel, and the RSSI has a second row of
capacitors and resistors above it. Every net runs in the channel on a
Metal4 track of its own, with Metal3 drops to the blocks. The P and N
tracks of each differential node are drawn to the same length on the same
layers, with one or two empty tracks between them, and a net with pins on
both sides of the channel is bridged beside its lower pins.

The RSSI follows its signal path from left to right. The two followers lie
below the input coupling capacitors and the input bias resistors, each
with its own row of current sources beside it, the N side mirroring the
P side. The second coupling capacitors lie above the followers' right
side, and the two low-pass resistors and the bias returns above the
signal rectifier pair, which is a common-centroid row of its own. The
replica rectifiers and the threshold diode are one interleaved row of 26
units between dummies, mirrored about its middle. The load resistors of
the signal and replica rectifiers are one bank of 50 stripes, the signal
load in the middle, and the envelope filter capacitors lie at the right
end, beside the comparator. The comparator's input pair is a
common-centroid row of eight units in its own n-well on the tail, placed
first at the input ports, and the tail mirror has its diode in the middle
of the tail units. Every transistor row sits in its own substrate-tap or
n-well ring, tied to the row's source bar.

.. figure:: plots/rssi_layout.png

   Layout of the RSSI, 502.55 by 143.37 um.

.. figure:: plots/comparator_layout.png

   Layout of the comparator, 188.99 by 40.13 um.

``signoff/rssi.toml`` and ``signoff/comparator.toml`` hold the two cells:
DRC, LVS, Magic's extraction and the largest P-N difference of extracted
capacitance, which must stay within 1 fF. The table below gives that
difference, the wiring on the signal nodes and the largest capacitance
between the P and N nodes of one pair, from the final sign-off runs
(``build/final/signoff_rssi`` and ``build/final/signoff_comparator``).

.. list-table::
   :header-rows: 1
   :widths: 16 44 14 12 14

   * - Cell
     - P-N pairs
     - Largest difference
     - Wiring
     - Largest coupling
   * - rssi
     - INP/INN, folp/foln, bufp/bufn, lpfap/lpfan, lpfp/lpfn
     - 0.773 fF
     - 283.54 fF
     - 1.58 fF
   * - comparator
     - INP/INN, left/right
     - 0.887 fF
     - 100.19 fF
     - 10.40 fF

The coupling target is 2 fF. The comparator's INP-INN (2.52 fF) and
left-right (10.40 fF) pairs exceed it, and the item is open in
``signoff/pending``.

The low-pass resistor R2 is 0.626 kohm in place of the 0.65 kohm of the
first drawing, because the rectifier gates carry 21 to 22 fF of wiring.
With both cells extracted and merged, ``trip`` over ten mismatch samples
(``signoff sim signoff/acquisition.toml trip --corner C --samples 10 -j 2``
into ``build/final/trip_C``) gave the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 12 28 16

   * - Corner
     - Trip (mVpp)
     - Sigma
     - Trip at 600 MHz (mVpp)
     - Sigma
   * - tt
     - 185.90 to 202.21
     - 5.37
     - 244.13 to 267.25
     - 7.82
   * - ss_hot
     - 182.97 to 205.45
     - 7.28
     - 244.59 to 279.34
     - 11.4
   * - ss_cold
     - 179.93 to 195.04
     - 4.61
     - 239.60 to 261.30
     - 6.78
   * - ff_cold
     - 192.42 to 208.12
     - 4.82
     - 249.24 to 271.29
     - 6.81

The follower outputs carry about 87 fF of wiring and bottom plate against
the 5 fF of the schematic, which raises the trips by about 7 mVpp and the
600 MHz trip by about 19 mVpp over the first drawing. This stays open in
``signoff/pending``.

The cell that sign-off checks carries no no-fill shapes, because Magic's
rules read them as obstructions and then extract about half the wiring
capacitance. ``build/layout/CELL_nofill.gds`` holds the same cell for the
chip, with Activ and GatPoly no-fill over every block and metal no-fill
over the whole cell. The kit's full DRC deck with density and antenna
rules finds no violation on either copy other than the nine global
minimum-density rules, which the chip's fill must meet.

11. Sweep Logic
===============

The sweep logic (``rtl/sweep_logic.sv``) holds a two-stage reset
synchroniser, a two-stage comparator synchroniser, a divide-by-8 prescaler
preset so that the first step falls 250 ns after the reset release, and the
code, DONE and MISS registers. Synthesis maps it onto sg13g2_stdcell with
the kit's reset flip-flops, and the whole-circuit benches simulate it as the
kit's transistor netlists.

Three benches check it. ``logic`` first fits the model's card to the
post-amplifier, RSSI and comparator on transistors at tt in its own run,
then runs the RTL in Icarus around the model and judges every placement, a
reset in mid-sweep and after DONE or MISS, a comparator that rises between
samples and one that falls again, comparator edges 3 ns either side of the
CLK rises two and one periods before a tick, and eight phases of the clock
against the reset release, each against the timing of Section 6. DONE and
MISS are followed for 2.4 us after they rise. ``logic_reset`` simulates the
mapped gate netlist with the kit's Verilog cell models from power-up, with
every flip-flop unknown, and counts the output bits still unknown after the
reset is released. ``flow`` places and routes that same mapped netlist with
the kit's stock OpenROAD flow and the 32 MHz clock, repaired and timed at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% early
and late derate. It reads the routing violations and the worst setup and
hold slack from the flow's own reports, and runs the reset test again on
the routed netlist. The flow's LVS is not run, because it fails as
installed.

The three benches gave the figures below in the CI run of d1f8c9b.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Bench
     - Figure
     - Value
   * - ``logic``
     - failed expectations over every scenario
     - 0
   * - ``logic_reset``
     - output bits unknown after the reset release
     - 0
   * - ``flow``
     - detailed-routing violations
     - 0
   * - ``flow``
     - worst setup slack, slow and fast, 5% derate
     - 24.18 ns
   * - ``flow``
     - worst hold slack, slow and fast, 5% derate
     - 0.12 ns

The flow synthesises its own netlist from the RTL (34 cells), which is not
the one of ``flow/synth.ys`` that the whole-circuit benches and the reset
test take. The flow repairs hold to a margin of 0.1 ns.

12. Changes From the Published Design
=====================================

The published PLL was built in 65 nm CMOS at 1.2 V. The table below lists
each change made here and its reason.

.. list-table::
   :header-rows: 1
   :widths: 18 24 28 30

   * - Item
     - Published, 65 nm
     - This IP
     - Reason
   * - Process and range
     - 65 nm CMOS, 1.2 V
     - SG13G2 sg13_lv MOS, 1.08 to 1.32 V, -40 to 125 C
     - the receiver's process and conditions
   * - Post-amplifier
     - input stage and five gain cells, 60 dB, about 1 GHz
     - the same six stages, 51 to 54 dB over a band of at least 600 MHz
     - the 130 nm devices give less gain-bandwidth for the current, and any
       gain above what the divider needs raises the noise that the RSSI reads
       as signal
   * - Gain cell bias
     - not given
     - constant-gm reference whose resistor is the loads' rppd, with a
       quarter rsil, tails near weak inversion
     - gm times R then holds over process and temperature. A bias from IREF
       alone would lose about 15 dB from 27 C to 125 C
   * - Comparator threshold
     - fixed 180 mV for a divider sensitivity of 150 mV
     - replica rectifier with a DC input of 2 x I_TH x R_TH, trip of 150 to
       220 mVpp untrimmed
     - the rectifier's own gain cancels between the two paths, so the trip
       holds over the corners without a trim
   * - Sweep timing
     - DAC updated at 4 MHz, envelope detector reset after each update
     - 32 MHz clock, 4 MHz steps, comparator synchronised and sampled one to
       two clock periods before each step, no envelope reset
     - an envelope of 15 to 25 ns settles within a step, and the synchroniser
       keeps a comparator edge near the sample from upsetting the held code
   * - DAC output
     - resistor ladder charging the loop filter
     - ladder of 270 mV span at 1.08 V through a two-stage Miller buffer
     - the ladder's resistance would settle into 10 pF too slowly, and the
       span keeps the buffer's PMOS input in range at ss and -40 C

13. Open Items
==============

The items below are not met and stay in ``signoff/pending``, each with its
figure and the attempts recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Item
     - Figure
     - Target
   * - post-amplifier bandwidth, gate capacitance counted once
     - 583.9 MHz at ss_cold with the RSSI extracted as its load (CI run of d329fee)
     - 600 MHz, and 660 MHz at ss_cold as the design target
   * - trip with wire resistance
     - above 224 mVpp at 200 MHz at ss_hot, and above 302 mVpp at 600 MHz at ss_cold and ss_hot (make rc)
     - 150 to 220 mVpp, and at most 300 mVpp at 600 MHz
   * - comparator delay, extracted
     - 13.2, 16.8, 15.8 and 10.7 ns at tt, ss_hot, ss_cold and ff_cold (model characterisation, CI run)
     - under 10 ns
   * - envelope time constant, extracted
     - 24.7, 29.6, 27.0 and 21.7 ns (model characterisation, CI run)
     - 15 to 25 ns
   * - comparator P-N coupling
     - INP-INN 2.52 fF, left-right 10.40 fF
     - 2 fF
   * - RSSI follower pole
     - about 87 fF on each follower output against 5 fF in the schematic
     - the schematic's pole
   * - kit's KLayout LVS of the RSSI and comparator
     - no match (bulk terminals on nets of their own, shorted dummies kept)
     - a match, as Magic and netgen give
   * - CI CPU time
     - 177.2 CPU-minutes, 39.0 minutes on 8 cores
     - 180 CPU-minutes with 10% in reserve
   * - trip run time
     - 72.3 s a sample at tt alone, about 110 s in the CI run
     - 40 s a sample, two runs at once
   * - sweep and model run time
     - not measured again with two runs at once on the final cells
     - 12 and 3 minutes a corner
   * - post-amplifier cell
     - 414.67 by 181.29 um
     - about 350 by 250 um
   * - bandwidth stretch goal
     - 765.9 to 846.6 MHz
     - 900 MHz
   * - bias, ladder and buffer layout, monitor and threshold modes
     - not built
     - the plan
