.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

============
Design Notes
============

Each note below is a failure met while designing, with its cause and the fix
that was kept. Figures are from ``signoff sim`` runs made while designing, of
the benches of the note's section (section 1: ``postamp_ac``,
``postamp_loop``, ``postamp_noise``, ``bias_start`` and ``bias_loop``;
section 2: ``trip`` and ``noise_trip``; section 3: ``dac_dc``, ``buffer_ac``
and ``buffer_step``; sections 4 and 5 name their own), at tt unless the note
names another corner or supply. Notes 1.1 to 4.6 were met on the first cut,
on the schematic. Later notes were met while closing the corners and mismatch
and drawing the post-amplifier, and name the netlist where it was extracted.
Those run folders were not kept. The figures of the present design are in the
README, from its CI run.

1. Post-Amplifier and Bias
==========================

1.1 Bandwidth
   The first chain reached only 600 MHz at 46 dB, because the Miller load of
   each next pair limited every stage. Cross-coupled MIM neutralising
   capacitors of 1.4 to 1.7 times the gate-drain overlap raised the bandwidth
   by about 35%. Larger values ring by more than 5% on a small step.

1.2 Supply sensitivity of the constant-gm core
   The core current rose 19% from 1.08 to 1.32 V through channel-length
   modulation of the weakly inverted core and its PMOS mirror. An amplifier
   biased from IREF now holds the two core drains equal.

1.3 Equaliser offset at ff_cold
   The equaliser's output pinned near its input pair's source and left a 66 mV
   drain offset. A weaker PMOS mirror and a wider equaliser pair bring it to
   12 mV or less.

1.4 Start-up node at cold corners
   The start-up node stayed at 0.5 to 0.75 V at -40 C and kept the kick device
   half on. Its pull-down is now a copy of the core device M1, and the node
   sits at a few millivolts once the core runs.

1.5 Offset-loop range
   One mismatch sample fell to 29.7 dB of gain. The kit draws a length error
   of about 2 nm per instance whatever its area, which gives about 10 mV of
   input offset on L 0.13 pairs, against a cancelling range of 30 mV and a loop
   gain of 18. A degenerated 0.3 mA cancelling pair (range 90 mV) and a gain of
   4.5 ahead of the low-pass (loop gain 83) fixed it without adding noise.

1.6 Input common mode
   Doubling the mirror diode dropped the input common-mode replica by 0.4 V
   instead of 0.2 V and starved the input stage. The replica ratio was
   restored.

1.7 Gain spread under mismatch
   A 1 um2 tail diode and a small core gave a gain sigma of 1.2 to 1.5 dB.
   Tail mirrors at L 1 with an 8 um diode and a larger core give 0.85 dB.

1.8 Bias sinks
   The IB sinks gave 13.6 uA into a 1.2 V drain, 40% over the IREF copy. A
   self-biased cascode mirror gives 10.3 uA at tt.

1.9 Noise at the rectifier input
   With the RSSI low-pass raised to 1.1 GHz for 600 MHz IFs, the estimate from
   ``.noise`` at the rectifier input was 27.3 mV rms at tt and 32.1 mV at
   ss_hot against 25 mV. Per-device spectra at ss_hot put 37% of the noise
   power in the bench source, 24% in the input pair, 12% in the 40 kohm input
   bias resistors, 12% in the second-stage pair and 10% in the loads. Three
   attempts were made. The first raised the input bias resistors to 160 kohm
   (input corner 0.89 MHz), set the first-stage loads to 400 ohm and the gain
   cell loads to 0.96 kohm, and raised the RSSI low-pass resistor from 0.5 to
   1.5 kohm. That gave 20.9 to 23.5 mV over the corners, but the 200 MHz trip
   rose by 4%. The second and third cut R_TH by 2.6% and then 1.4% more to
   centre the trip window again. The worst corner is now ss_hot at 23.5 mV.
   Even a noiseless amplifier would leave about 15.8 mV there from the bench
   source alone.

1.10 Second-cell tail at ss_hot
   The 400 ohm first-stage loads lower the input common mode of the second
   cell, and its tail (XM2T) sits at 0.17 V across a saturation voltage of
   0.26 V at ss_hot, so the cell runs 187 uA a side instead of about 212 uA. No
   row fails, and the lower gain helps the noise at that corner, but the cell
   is not biased as designed. A wider second-cell pair or a tail with a lower
   saturation voltage is left for the layout pass of the post-amplifier.
   It was mended with the crossed corners (note 1.12): the tails now run at
   a third of the old current density, and XM2T keeps 0.18 V over its
   saturation voltage at tt.

1.11 Gain sigma of the first cut
   The gain sigma over ten samples was 1.02 dB at tt and 1.25 dB at ff_cold
   (``postamp_ac``, ten samples). Runs with the mismatch of one device group
   at a time (``mm_ok=0`` on the others, ten seeds each, tt) put 0.47 dB in
   the core pair M1 and M2, 0.26 dB in the tail diode XMD, 0.20 dB in the
   PMOS mirror, 0.13 dB in the IREF sink of the output cell and 0.10 dB in
   the equaliser load. The core is now at L 4 with eight times the area, the
   mirror at L 6, and the tail diode and every tail at L 2 with a third of
   the old current density. The sigma is now 0.16 to 0.19 dB at the four
   corners, every sample at least 51.49 dB. At ff_cold the largest share
   left is the diode, 0.14 dB.

1.12 Headroom at the crossed corners
   At ss and ff with best-case resistors, 1.08 V and 125 C, the second-cell
   tail left saturation (0.16 V across a saturation voltage of 0.28 V) and
   the gain fell to 48.8 and 47.4 dB (``postamp_ac``, nominal). The tails
   were widened to gm/ID 15 at L 2, and the first-stage loads were lowered
   from 400 to 360 ohm with the gain made up in the cells, so XM2T stays in
   saturation there. Every crossed corner now holds at least 50.29 dB, the
   worst being ss, best-case passives, 1.08 V and 125 C. The two crossings
   are held by rows of ``signoff/crossed.toml``.

1.13 Gain rise at 125 C and noise at ss_hot
   With the tails in saturation the gain at ss_hot rose 0.9 dB over tt, and
   the noise at the rectifier input reached 28.5 mV (``postamp_noise``,
   ss_hot). A quarter of the core resistor is now rsil, whose temperature
   coefficient of 3100 ppm/K trims the core current at 125 C. This departs
   from a core resistor made wholly of the load's rppd, and it also lifts
   the gain at the best-case resistor corners. The four locked corners now
   span 51.7 to 53.2 dB, and the ss_hot noise is 24.1 mV.

1.14 M2 drain voltage at ff and 125 C
   The equaliser held M2's drain at M1's gate voltage, only 60 to 80 mV at
   ff and 125 C, so M2 ran in its linear region and the core current fell by
   17% (``postamp_ac``, ff, best-case passives, 1.08 V, 125 C). XRD now
   lifts the equaliser's sense node by the core current times 12 kohm, about
   0.1 V.

1.15 Equaliser loop stability
   The first cut's drain-equaliser loop had 17.8 deg of margin at tt, and a
   current kick on core_g overshot by 56% (``bias_loop``, Tian probe at the
   equaliser output). The loop has two high-impedance nodes, the equaliser
   output and M2's drain, each with a pole below 100 kHz, and more
   capacitance on either alone made the margin worse. A series network of
   15 pF and 74 kohm from M2's drain to ground makes that node resistive
   above about 0.1 MHz, and a 5.4 pF capacitor on core_g then sets a single
   crossover near 1 MHz. The margin is now 69 to 108 deg at the four locked
   and eighteen crossed corners, and the kick overshoot 3.5 to 14%. The two
   agree: the overshoot is under 15% wherever the margin is above 69 deg, and
   it grows as the margin falls.

1.16 Bandwidth with budgeted wiring
   Raising the wire estimates to the layout budget (8 fF on every signal
   node, 15 fF on the input gates, 2 fF between P and N wires) cut the
   bandwidth from 798 to 729 MHz at tt and from 725 to 653 MHz at ss_cold
   (``postamp_ac``, nominal). The kit's rppd model already carries its body
   capacitance, about 1 fF at the signal end of a 0.81 kohm load, so no
   estimate was added for it. The cell tails were raised by 35% with loads
   cut by 20%, and the output cell by 23% with loads cut by 21%, so I x R
   and the swing are unchanged. The bandwidth is now 837 MHz at tt and
   743 MHz at ss_cold at 4.90 mA, of which 1.97 mA is the input stage. The
   input bias resistors were raised to 330 kohm (corner 120 kHz) to win back
   0.5 mV of rectifier noise.

1.17 Zero state held by the equaliser
   Held in its zero state with VDD up and released, the core started in
   0.20 us at tt even with the start-up device XMS removed, because the
   bench had left M2's drain low and the drain equaliser then drags the PMOS
   gates down by itself. With M2's drain high the equaliser holds the PMOS
   gates at VDD instead, and that zero state is stable without a start-up
   device. The bench therefore also holds M2's drain at VDD before the
   release. From there the first cut's XMS (kick to the NMOS gates) took
   4.12 us at tt (``bias_start``, release case), because its current into
   M1 let MK pull kick down after a few microamperes, and M2 then needed
   about 3 us to pull its drain down across the 15 pF lead capacitor. XMS
   now pulls M2's drain to VSS directly, which started the core in 0.20 us
   at tt.

1.18 Lead capacitor charge after the kick
   With XMS on M2's drain the release case took 3.74 us at ss_hot. XMS
   pulled the drain down, the 15 pF lead capacitor took its lower plate to
   about -1 V, and once kick fell that plate recovered through the 74 kohm
   resistor and lifted M2's drain for about 3 us. The equaliser then turned
   the core off again, kick rose and the cycle repeated three times. A
   second device, XML, now holds the lower plate at VSS while kick is high,
   so the capacitor is empty when kick falls. The latest of the three cases
   is now 0.28, 0.81, 0.69 and 0.12 us at tt, ss_hot, ss_cold and ff_cold
   (``bias_start``, post-amplifier extracted), and the release case without
   XMS (fault ``bias_no_startup``) never starts within its 10 us at tt. The
   two devices leave the equaliser loop as it was, with 73.4, 76.5, 69.6
   and 88.6 deg of margin at the four corners (``bias_loop``).

2. RSSI and Comparator
======================

2.1 Rectifier sensitivity
   An NMOS source-follower rectifier moved ENV by only 3 to 5 mV at the
   threshold, so 1 mV of mismatch between the signal and replica pairs moved
   the trip by about 10%. PMOS rectifiers with their sources on VDD, in weak
   inversion (gm/ID 26), with summed drain currents, fixed it.

2.2 Low-pass loss at 200 MHz
   A passive low-pass driving the 230 fF rectifier gates passed only 0.54 at
   200 MHz. PMOS source followers and a 3 pF coupling capacitor now drive the
   rectifiers.

2.3 Envelope time constant
   The envelope came out at 40 to 60 ns because the comparator's gate and
   drain capacitance were left out, which added 5 to 13 mVpp of ramp lag to
   the trip. The filter capacitor is now sized with those loads.

2.4 Comparator delay
   The first comparator took 26 ns at 10 mV of overdrive. A smaller second
   stage, a wider input pair and a cross-coupled load ratio of 1.15 bring it to
   6.6 ns at tt.

2.5 Threshold string
   A separate PMOS source and NMOS sink on the threshold string let their
   imbalance flow into the bias diode. The diode now sits at the top of the
   string with one NMOS sink.

2.6 Mirror ratio
   An NMOS mirror of one 4 um finger against one 8 um finger gave 0.43 to 0.47
   instead of 0.5, and the trip spread from 175 to 196 mVpp over the corners.
   Equal fingers fixed it.

2.7 Comparator headroom
   At ss_cold the comparator tail ran out of headroom with ENV at 0.47 V on
   1.08 V. ENV now rests at 0.28 V and the input pair is wider.

2.8 Low-pass corner for an IF at the top of the band
   The plan put two 500 MHz poles ahead of the rectifier. By hand they pass
   0.86 at 200 MHz and 0.41 at 600 MHz, so a 600 MHz IF at the minimum
   post-amplifier swing would not reach the 200 MHz trip and the sweep would
   run on to MISS; the trip bench drove only 200 MHz, so no row showed it.
   This was worked by hand and not simulated with 500 MHz poles, because the
   first cut was built with the pair of poles near 1.1 GHz. The trip bench now
   also ramps a 600 MHz IF, and its own row ``trip_600mhz`` (at most 300 mVpp,
   under the 324 mVpp minimum swing) gave 211 to 272 mVpp over ten samples at
   each corner in the CI run of 2026-12-20. R2 was later raised from 0.5 to
   1.5 kohm for noise (note 1.9), with the 600 MHz trip still under 300 mVpp.

2.9 Trip spread under mismatch
   The first cut gave a trip sigma of 9.9 mVpp over ten samples at tt (173.1
   to 200.3 mVpp) and 9 to 14 mVpp over the corners, against a budget of
   10 mVpp. Near the trip, ENV rises by only about 0.5 mV per mVpp of input,
   so each millivolt of offset between ENV and ENVREF moves the trip by about
   2 mVpp at tt and 4 mVpp at ss_hot, where the resting difference falls to
   about 26 mV. With the kit's mismatch switched off by instance
   (``mm_ok``) outside one group of devices, six samples each at tt, the
   rectifier pairs gave 5.8 mVpp, the comparator 4.1, the IREF mirror of the
   bias cell 3.8, the I_TH mirror 1.8 and the threshold diode with R_TH 1.2.
   The first attempt doubled the rectifier devices to 44 um2 with the diode
   alike, cut R2 to 0.65 kohm and raised the coupling to 4 pF to hold the
   low-pass, made the replica four copies of the signal pair into four
   loads, doubled the comparator in width and tail current, and took the
   I_TH sinks to L 16 um. That gave 8.6, 8.9 and 9.1 mVpp at tt, ss_cold and
   ff_cold and 10.9 mVpp at ss_hot (``trip``, ten samples), every sample
   inside 159 to 202 mVpp. With the bias cell's mismatch off, ss_hot still
   gave 9.1 mVpp, mostly from the rectifier pair. The second attempt gave the
   IREF mirror devices 16 times their area at the same W/L, which left ss_hot
   at 10.8 mVpp (164.9 to 202.6 mVpp). The third attempt gave the
   comparator's diode, cross-coupled and second-stage NMOS four times their
   area at the same W/L (L 1 um), since its 4 um2 diode loads set most of its
   offset. The sigma fell to 5.2, 7.0, 4.8 and 4.9 mVpp at tt, ss_hot,
   ss_cold and ff_cold (``trip``, ten samples), with every sample inside
   170 to 199 mVpp.

2.10 Trip with seeded noise
   The seeded-noise run (``noise_trip``) gives a trip of the signal
   component 12 to 15% under the noiseless one at every corner it was run
   at, against about 5% in the plan's estimate. The comparator did not trip
   in 2 us of noise alone at any corner.

2.11 Comparator delay after the larger loads
   With its loads at four times their area (note 2.9), the comparator took
   11.07 ns at tt for a step from 10 mV below its lower switching point to
   10 mV above its upper one, against 10 ns in the plan (``model``). The
   off-side node must climb about 0.25 V across some 300 fF of L 1 um gates,
   driven only by the input pair's gm times the overdrive. Smaller
   second stage and mirror gave 9.99 to 12.59 ns, a tail of 90 to 100 uA
   gave 9.6 to 10.3 ns but broke the 0.1 mA budget, and a wider input pair
   at 0.25 um halved the hysteresis. The input pair now runs at gm/ID 17
   (56/0.36 um, the same 20 um2), the cross-coupled ratio is 1.175 to keep
   10.4 mV of hysteresis, and the second stage (3/0.5 um) and its mirror
   (1.5/0.25 um) take less of the first stage's load. The delay is
   9.11 ns at tt (11.89 ss_hot, 9.59 ss_cold, 7.20 ff_cold), the current
   96 uA at rest with the 10 uA reference diode, and the trip sigma 5.0,
   6.4, 4.7 and 4.9 mVpp at tt, ss_hot, ss_cold and ff_cold (``trip``, ten
   samples).

2.12 Finger widths for drawing
   A mirror drawn from units needs one finger width for its diode and its
   outputs, and the follower sources (12 fingers of 10 um) and the
   comparator tail (4 fingers of 8 um) did not share the finger of their
   diodes. They are now 15 fingers of 8 um and 8 fingers of 4 um, the same
   width and length as before. With that change and its wire loads dropped,
   the schematic gave 176.79 to 193.33 mVpp at tt (sigma 5.01 mVpp) and
   226.5 to 248.3 mVpp at 600 MHz (``trip``, ten samples).

3. Ladder and Buffer
====================

3.1 Tap node name
   A ladder string node shared its name with a switch-tree node, which put
   every tap at half its value. The string nodes now have names of their own.

3.2 Input pair threshold
   A single wide PMOS finger has a threshold about 0.1 V higher in the kit
   model, which left a source-gate voltage of 0.63 V at ss_cold. Fingers of
   5 um give 0.45 to 0.5 V.

3.3 Output near the bottom tap
   At ss_hot the output sits at 108 mV on code 0, and the NMOS second stage
   went into triode, cutting the loop gain to 17 to 35 dB and leaving 8.7 mV of
   error. Longer input devices, a 30 uA tail and a second stage sized for
   balance fixed it.

3.4 Systematic offset
   The second-stage gate-source voltage did not match the load diode and gave
   up to -2.7 mV of offset. The second stage was resized to 36 um, and the
   nominal error is now under 0.7 mV.

3.5 Margin with the ladder as source
   The margin was 51 deg in the full bench against 68 deg from an ideal
   source. The ladder's 14 to 42 kohm source impedance made a pole with the
   80 um2 input gate. Input devices of 40 um2, a 2.8 pF Miller capacitor and
   4 um switches restored it to 67 deg.

3.6 Mirror pole and nulling resistor
   Loads of 16/8 um were too slow and cost phase. Loads of 12/4 um and a 3.5
   kohm nulling resistor (4 kohm left a 9 ns settling tail) are kept.

3.7 False operating point at a crossing
   At ss transistors, worst-case passives, 1.32 V and -40 C, ``buffer_ac``
   gave no loop gain at code 6: the ac analysis solved its own operating
   point and landed on a state with VCTRL at the supply and the second-stage
   gate at ground, reached only by source stepping. ``buffer_step`` at the
   same crossing tracks every tap within 0.3 mV, so the circuit itself was
   sound. The bench now solves the operating point before each code, which
   gives 73.2 deg there, and the crossing is held by the row
   ``x_buffer_margin`` in ``signoff/crossed.toml``.

3.8 Track error at fast and hot crossings
   The buffer's systematic error grows with temperature on fast
   transistors. ``dac_dc`` gave 2.68 mV at ff, best-case passives, 1.32 V
   and 125 C, against 0.66 mV at the locked corners, and 0.58 to 3.27 mV
   over ten mismatch samples there, inside the 5 mV of the specification.
   No change was made.

4. Sweep and Benches
====================

4.1 Figures leaking from ngspice measures
   ngspice prints each ``meas`` result as ``name = value``, which the sign-off
   reads as a figure, so intermediate values showed up as figures. Every bench
   now writes raw tables, and the figures come from the Python measurements in
   ``measure/``, which have their own tests.

4.2 Stale tables
   The run folder of a bench is not cleared between runs, so a post script
   could read the tables of an earlier run. Each deck deletes its own tables
   before it simulates.

4.3 Per-device noise totals
   The ``onoise_total_<device>`` values that ngspice gives in its second noise
   plot are wrong for the kit's resistors (20.7 V for one rppd). Per-device
   shares are taken by integrating the spectra of the first noise plot.

4.4 Unset flip-flops in synthesis
   The code register resets to 7, and the kit has reset flip-flops only.
   Yosys left the preset bits unmapped until ``dfflegalize`` turned them into
   reset flip-flops with inverters around them.

4.5 Sweep run time
   The plan gave the whole-circuit sweep 15 minutes of one thread a corner.
   The first runs took 23 to 35 minutes a corner (``signoff sim`` of the sweep
   bench at all four corners, with other runs sharing the machine). On a 20 ns
   slice of the same deck, ngspice spent 28.5 s with the logic and 4.9 s with
   the code bits tied off, so about 85% of the time goes to the 506
   transistors of the sweep logic, at 56,000 steps of 25 ps and three Newton
   iterations a step. Three changes were tried on slices of the run: the KLU
   solver (5% faster), trapezoidal integration with reltol 1e-3 in place of
   Gear with 1e-4 (no change), and device bypass (no change). None meets the
   budget, so the item stays open in ``signoff/pending`` with its best figure.

4.6 Sample rows in the results table
   The README table writer looked for mismatch samples named
   ``tt_sample_1``, as the run folders are named, but the values file of a
   sign-off run gives ``tt sample 1``, so ``trip_level`` and ``trip_600mhz``
   came out as not run. The writer now reads the form of the values file and
   stops on any row or place that it does not know, and its tests hold both.

4.7 Sweep step bound
   A fourth attempt at the sweep run time coarsened the step bound, which
   the plan allows where the envelope at code 5 (1.8 GHz IF) stays within
   2 mV of the 25 ps bound. The same netlist was run at tt with bounds of 25,
   50, 75 and 100 ps, two at a time on a machine shared with other runs. They
   took 24.9, 12.9, 10.3 and 8.3 minutes of CPU, every one stopped on code 4
   at 1.028 us, and against the 25 ps run the envelope at code 5 moved by
   0.13, 0.20 and 0.21 mV. Over the whole run the largest difference, 9.7 mV
   at 100 ps, falls at 0.855 us in code 4, on the ripple of the rising
   envelope, which spans 49 mV within those 4 ns. The sweep now runs with a
   bound of 100 ps. These run folders were not kept. Once the extracted
   post-amplifier replaced its schematic, the sweep took 12.1 CPU-minutes at
   tt and 21.8 at ss_cold, two at a time on a shared machine, so the budget
   of 12 minutes is still missed at ss_cold.

4.8 Trip run time
   A trip sample took 67 to 82 s of CPU against 40 s, because both ramps ran
   in one 3.1 us transient at the 80 ps step that the 600 MHz ramp needs.
   Each ramp is now a transient of its own, the 200 MHz one at 200 ps, with
   a shorter lead and ends, KLU and a reltol of 1e-3. With two runs at once
   the old bench took 72 to 84 s at tt and 104 to 106 s at ff_cold, and the
   new bench 36 s and 60 s, both trips within 0.8 mVpp on the same samples.
   A 100 ps step moved the 600 MHz trip by 2.2 mVpp and trapezoidal
   integration at 100 ps by 3.5 mVpp, so both were dropped. The budget is
   met at tt and not at ff_cold, and stays open in ``signoff/pending``.

4.9 Seeded-noise run time
   The first ``noise_trip`` bench took 511 s of CPU at tt. Each held value
   of trrandom is a breakpoint, so the steps averaged 25 ps where 62.5 ps was
   asked, over 116,000 points. The noise now starts after the noiseless ramp
   through the source's delay, the hold is 250 ps, and both ramps share one
   transient, which took 181 s at tt on the schematic post-amplifier. The
   ``.noise`` spectra show that any hold from 125 to 250 ps gives about 5%
   less rms than ``.noise``, and the runs give 0.95 to 0.96.

4.10 Sparse solver at ss_cold
   The sweep at ss_cold took twice the CPU time of the other corners. On a
   0.4 us slice of the sweep bench run by hand, tt and ss_cold took the same
   number of steps and Newton iterations (18,861 and 19,069), but 155 s
   against 429 s, and ``perf`` put about half of the ss_cold time in the
   sparse matrix solver. The solver's pivot order follows the matrix values
   of the first factorisation, so one corner can get a far worse fill-in.
   With ``.option klu`` a 0.15 us slice at ss_cold took 73 s against 201 s,
   on the same 6,886 iterations. The whole sweep with KLU took 10.2
   CPU-minutes at tt and 9.3 at ss_cold, two runs at once on a machine
   loaded with eight other simulations (``signoff sim`` of the extracted
   post-amplifier before its redesign), with the same stop code, stop time
   and power as before (4, 1.028 us, 6.824 mW at tt).

4.11 KLU in the transient benches
   The transient benches without a ``.noise`` analysis were run with and
   without KLU at one corner each (``signoff sim``, extracted post-amplifier
   before its redesign). ``power_up`` at ss_cold took 7.3 s against 20.3 s
   with the same 4.712 us, ``bias_start`` at ss_hot 24.0 s against 32.2 s
   with the same 0.807 us, and ``postamp_tran`` at ss_cold 55.1 s against
   71.6 s with the same 621.27 mVpp. A 10 ps step bound in place of 5 ps
   brought ``postamp_tran`` to 35.0 s at 621.23 mVpp, which is kept. KLU
   returns no noise vectors in ngspice, so ``postamp_noise`` and
   ``noise_trip`` stay on the default solver. On a 1.2 us slice of the
   ``noise_trip`` transient at tt, KLU took 89.8 s against 131.1 s on the
   same 47,220 iterations. ``noise_trip`` is therefore a command bench of
   two decks, the spectra on the default solver and the transient on KLU,
   with the source's sigma, step and stop passed from the first to the
   second. The whole bench at tt took 294 s against 455 s, with the same
   figures to the last digit (rms ratio 0.95704, trip with noise
   170.15 mVpp, without 197.23 mVpp).

4.12 Dummies in the merged extraction
   The drawn cells carry dummy transistors and resistor stripes whose every
   terminal sits on one net. They carry no current and add no capacitance,
   so the merge of the extraction (``layout/reduce.py``) now drops them: 10
   of the RSSI's 96 rppd stripes and 15 of its 37 transistors, and 5
   transistors and 14 stripes of the post-amplifier. ``postamp_ac_gate`` at
   ss_cold gave the same 52.746 dB and 540.99 MHz before and after. Joining
   the series stripes of each resistor into one device was tried as well.
   With the dummies dropped too, it brought the RSSI to the schematic's 13
   resistors and a trip sample at tt from 71 to 47 s of CPU (five runs, two
   at once), but it moved ``postamp_ac_gate`` at ss_cold to
   52.513 dB and 552.06 MHz, because each stripe of the kit's rppd carries
   its own end resistance, which one long device does not. It was not kept.

5. Layout of the Post-Amplifier
===============================

Figures in this section come from ``signoff run signoff/postamp.toml`` (DRC,
LVS, extraction) and from ``postamp_ac`` on the extracted netlist, run while
drawing. Those run folders were not kept.

5.1 Drain-to-tail capacitance of the fingers
   The first cut carried every drain and source strip on Metal1 to Metal3
   along the whole finger. Extraction gave 154 fF on s1_p, 124 fF of it to
   s1_t, and 26 fF on each gain-cell node, and ``postamp_ac`` on the
   extracted netlist reached 474 MHz at ss_cold. Drains now leave through a
   short Via1 and Via2 stack at the gate end and sources through one stack in
   the middle, which gave 60 fF on s1_p and 15 fF on the gain nodes. About
   5 fF a gain node, and 35 fF on s1, is the Metal1 of the kit's own PCell.

5.2 Floating tail sources
   The source straps of the folded tails stopped 0.4 um short of the tap bar
   under each row. LVS counted 592 transistors against 28, because every unit
   kept its own source net. The straps now reach the tap bar.

5.3 Crossing source jogs of the cancelling pair
   The two Metal4 jogs from the cancelling pair's sources to their tails
   crossed and shorted s0_p to s0_n, and XR0 was dropped by LVS as a shorted
   device. The tails are now placed in the order of the pair's sources, the
   lower jog serves the left source, and XR0 is tied below the tail rows.

5.4 Tap ties across neighbouring devices
   Once XMO took 11 um fingers, the Metal1 tie of its tap bar, drawn from the
   ring edge, crossed the drains of XMD, XMC and XMFT and shorted IGM to VSS.
   Each device's tap bars now reach the ring through a strap down the
   device's own left side. A dummy's gate tie on the wrong side had caused
   the same short once, so dummies tie to the ring on their own side.

5.5 MIM area limit
   The 20 pF filter capacitor (116 by 116 um) breaks the kit's MIM rule of
   5,625 um2 a device. It is drawn as three parallel squares of 66.975 um with
   the same total area, which LVS merges.

5.6 Neutralisation tabs and TopMetal1 spacing
   With the neutralising MIMs moved over the pairs, the TopMetal1 landings
   stood 0.3 um outside the top plate and broke TM1.a and TM1.b. Landings are
   now kept inside the top plate as the PCell draws it, which is not the
   nominal MIM edge for every size.

5.7 Bandwidth after extraction
   The schematic with budgeted wiring gives 742.7 MHz at ss_cold and the
   extracted netlist 621.0 MHz, with 52.97 dB (``postamp_ac``). Tap rings
   set 0.8 um above the upper bars coupled only the upper node of each pair to
   VSS. Raising the rings to 2.3 um and running both output drops the same
   length brought every P and N pair within 0.7 fF. The drawn single-finger
   units carry their own drain and source junctions, which the schematic's
   shared-diffusion fingers do not, and the input gates carry about 38 fF of
   the coupling MIM's bottom plate. The 600 MHz limit holds, but the 660 MHz
   target of the plan at ss_cold is not met. It stays in
   ``signoff/pending``.

5.8 Area
   The first drawn cell measured 404.97 by 273.23 um (110,648 um2) against
   about 350 by 250 um in the plan, because the tail mirrors grew about
   sixfold in gate area while it was drawn (note 1.11) and no capacitor lay
   over active rows. Nine attempts followed, each held to DRC, LVS, the
   wiring balance and a bandwidth at ss_cold within 5 MHz of 620.9 MHz
   (``signoff run signoff/postamp.toml`` and ``postamp_ac``). The output
   tail drawn five units a row (409.35 by 253.43 um), the three filter
   squares over the tails of stages 1 to 3 (250.04 um high), the coupling
   capacitors lowered with the bias resistors under their plates (379.95 by
   183.55 um), the loop amplifier beside the sense resistors, and filter and
   sense stripes of 30.8 um give 382.65 by 173.29 um (66,309 um2) at
   618.8 MHz and 52.98 dB at ss_cold. The area is below the plan's, and the
   width is 33 um over it, set by the signal row, which was not rearranged.

5.9 Extracted netlist in the whole-circuit benches
   Magic gives each drawn unit as a device of its own, 804 transistors for
   the 28 of the schematic. ``postamp_tran`` at ss_hot ran over ten minutes
   on it, and the sweep would have carried more than twice its transistors.
   ``layout/reduce.py`` writes each group of identical units (same nets,
   model and parameters) once with m, which simulates exactly as the units
   do. The kit draws the threshold mismatch of an m-multiplied device from
   its whole area. Merging units into one wider multi-finger device was tried
   first and gave 1084 MHz against 707 MHz at tt. In the kit's model four
   separate 8 um units of L 0.13 showed 39 fF of gate capacitance at 1 GHz
   and one 32 um device of four fingers 29 fF, so such a merge is not the
   same circuit. The merged netlist gives
   the same gain and bandwidth as Magic's at tt and ss_cold (52.09 dB,
   707.3 MHz and 52.97 dB, 621.0 MHz), with 67 transistors.

5.10 Filter bus short of its drop
   With the filter squares moved over the tails, their TopMetal1 bus ran
   only between the plate centres, and the OFFP drop of the filter chain
   landed 30 um left of it. LVS found one end of XRFP on a net of its own.
   The bus now reaches the drop.

5.11 Output drops under the output cell
   Sense resistors placed under the output cell put OUTP between IOUT and
   OUTN at 0.6 um for about 125 um, and the wiring balance read 6.8 fF
   (39.0 against 32.3 fF). At 1.8 um spacing the balance held, but each
   output carried 4.5 fF more and ss_cold fell to 608.3 MHz. The sense
   resistors stay right of the chain with straight drops.

5.12 Off-grid resistor ends
   Filter stripes of 41.065 um put their ends half a grid step off, and the
   snapped vias came out 0.185 or 0.195 um wide, which broke V1.a to V3.a.
   The stripe origin is now snapped to the grid. A Metal5 stub 0.5 um from
   the coupling plate broke M5.f, which asks 0.6 um beside metal wider than
   5 um over a parallel run of 10 um, so the stub keeps 0.7 um. In the
   same attempt a list multiplied by the slot count drew twelve loop-load
   stripes, and LVS read XRLP as 236 um against 59 um.

5.13 Sense nodes far from the loop amplifier
   With the filter squares over the tails the loop amplifier stood 230 um
   from the sense resistors, and sense_p and sense_n carried 22.4 and
   19.2 fF against 11.2 and 15.3 fF, which cost 2.3 MHz at ss_cold. The
   couplings of the plates to IGM, s1_t and s0_n (up to 77 fF) changed
   nothing when taken out of the netlist. With the loop beside the sense
   resistors the sense nodes carry 7.4 and 10.1 fF.

5.14 Operating point at ss_cold
   On the present layout the operating point of ``postamp_ac`` at ss_cold
   (and of its ninth mismatch sample) failed gmin and source stepping, with
   warnings at internal nodes of the rppd resistors, and converged through
   ngspice's transient fallback, which the sign-off notes (CI run of
   d1f8c9b). The model bench's own AC deck at the same corner converged by
   gmin stepping and gave the same 618.8 MHz, so the two operating points
   agree. No fix was made.

5.15 Gate-to-contact capacitance and neutralisation
   ``postamp_ac_gate`` (the extracted netlist at ``pre_layout=1`` with each
   gate's own drain and source couplings removed, 20 fF on each output) gave
   483.8 MHz at ss_cold on the landed layout, against 593.5 MHz at
   ``pre_layout=0``. The kit's estimate adds about 9 nm of overlap on each
   side, about 5 fF of gate-drain capacitance on a 32 um pair device, and
   the neutralising caps sized at ``pre_layout=0`` left that part uncancelled.
   Three sizes of the neutralising caps were run on a copy of the landed
   netlist with only the caps changed (gain cells and input stage): 5.0 and
   12.5 um gave 615.1 MHz, 5.5 and 13.5 um 749.4 MHz, and 6.0 and 14.0 um
   981.2 MHz at ss_cold, each monotonic to 1 GHz. 5.5 and 13.5 um were kept.
   At ``pre_layout=0`` the same copy gave 1095.4 MHz at ss_cold and
   1018.7 MHz at ff_cold, also without a peak, so that netlist now overstates
   the bandwidth and the gate-once figure is the one to design to. The
   supply current is unchanged at 3.38 mA at ss_cold. A flat response did
   not mean a sound one, and note 5.20 sets the caps back to 5.0 and 12.5 um.

5.16 Mirror diodes away from their tails
   The diodes of IGM and IOUT stood in the loop row, and the reference
   current ran along the 250 um Metal2 gate bus past every tail. XMD is now
   drawn in the tail ring of the third cell and XMO in that of the output
   cell, each with its port label on its own drain bar, so the gate buses
   carry gate current only. Every chain ring is tied to the VSS rail every
   1.5 um through a Metal4 sheet, and the rail is 6 um wide in place of
   2 um. The figures with wire resistance are in ``signoff/rc/results.md``.

5.17 No-fill shapes broke Magic's extraction
   No-fill shapes on datatype 23 of every layer over the whole cell made the
   extraction lose every rppd and split the cell into 840 nets, and the kit
   deck flagged GFil.i. Magic's IHP rules read datatype 23 as obstruction
   types in the planes of the metals and vias, and some of its paint rules
   let them replace vias. The cell that signoff checks therefore carries no
   no-fill shapes, and ``layout/postamp.py`` writes a second file,
   ``build/layout/postamp_nofill.gds``, with the same cell and no-fill over
   all of it, for the chip. The item stays in ``signoff/pending``.

5.18 P-N coupling and wiring balance
   With the coupling figure added to the balance command, inp_g to inn_g read
   6.35 fF and s1_p to s1_n 4.90 fF, against 2 fF. The Metal5 strap of inn_g
   and the balancing stub of inp_g ran about 50 um side by side at 0.6 um.
   Moving them 5 um apart and the coupling capacitors 6 um apart in place of
   3 um gave 1.93 fF. Setting the input-stage neutralising caps 4.62 um apart
   brought s1 to 3.39 fF, which is still over budget, and the gain cells read
   1.50 fF. Splitting each load into two half-width stripes, D A B B A D, put
   the upper load beside both dummies and the wiring balance rose to
   1.21 fF. D A B A B D gives 1.09 fF against 1.0 fF, the upper drain of every
   stage still carrying about 1 fF more to VSS. Note 5.21 closes both rows.

5.19 Kit DRC and LVS
   The kit's full DRC deck with density and antenna rules was run once on
   ``postamp_nofill.gds`` (``run_drc.py --topcell=postamp --mp=1
   --density_thr=1 --antenna``, 177 s). It reported the global density
   minimums of a lone cell (M1.j to M5.j, TM2.c, AFil.g), which fill at chip
   level resolves, and GFil.i, because one GatPoly no-fill shape spans the
   whole 414.67 um width against its 400 um maximum. The no-fill shapes must
   be drawn in tiles under 400 um, which was not done. The antenna rules
   reported nothing. The kit's KLayout LVS was run once on
   ``postamp.gds`` against a CDL written by ``layout/cdl.py``
   (``run_lvs.py --topcell=postamp``). It read every port name from the
   text labels, and reported that the netlists do not match. Its extracted
   netlist keeps each split load as two w=1 um stripes where the schematic
   has one w=2 um device, and keeps the shorted dummy transistors and
   resistors, which netgen drops. Both are differences of the kit deck's
   reduction, not of connectivity, and netgen matches the cell. The
   integrator must run the kit's LVS with the loads written as two parallel
   stripes in the CDL, or accept netgen's match, and must merge the no-fill
   copy into the chip before fill. Note 5.23 closes both findings.

5.20 Neutralisation across the gate-drain range
   The gate-drain overlap of the drawn devices lies between the extracted
   netlist at ``pre_layout=0`` (Magic's poly-to-Metal1 coupling alone) and at
   ``pre_layout=1`` (the kit's estimate on top of it), so the neutralisation
   must hold over that whole range and not at the gate-once point only. The
   criterion, on each of the three netlists at ss_cold and ff_cold (the
   highest gain), is at most 1 dB of peaking over the gain at 10 MHz
   anywhere up to 20 GHz (``peaking_db`` of ``postamp_ac``), at most 5%
   overshoot of a 0.1 mV differential step (``postamp_step``), and at least
   60 degrees of offset-loop margin (``postamp_loop``). The caps of note 5.15
   (5.5 and 13.5 um) gave no peaking at ``pre_layout=0`` (0.012 dB at
   ss_cold), but the response fell from -2.35 dB at 1 GHz to -31.7 dB at
   2 GHz, and the step overshot by 11.1% at ss_cold and 5.2% at ff_cold.
   Only the caps were changed on a copy of that netlist, at ss_cold.

   The following table gives those runs.

   ==============  ===================  ========================
   Caps (um)       Step overshoot (%)   ``postamp_ac_gate`` (MHz)
   ==============  ===================  ========================
   5.5 and 13.5    11.1                 735.4
   5.0 and 12.5    4.4                  608.5
   4.75 and 12.0   2.4                  566.8
   4.5 and 11.5    1.1                  533.3
   ==============  ===================  ========================

   5.0 and 12.5 um were kept. On the final cell every netlist meets the
   criterion, as the next table shows (pl0 and pl1 are the extracted netlist
   at ``pre_layout=0`` and ``1``, gate-once the netlist of
   ``postamp_ac_gate``). The gate-once step and loop runs take the
   ``pre_layout=0`` run folders with their cells rewritten as
   ``measure/gate_once.py`` does.

   =========  =======  ============  =============  ==========  ===========
   Netlist    Corner   Peaking (dB)  Overshoot (%)  Bandwidth   Margin (deg)
                                                    (MHz)
   =========  =======  ============  =============  ==========  ===========
   pl0        ss_cold  0.013         4.54           812.7       87.4
   pl0        ff_cold  0.000         1.73           842.1       86.5
   gate-once  ss_cold  0.018         1.71           612.4       87.2
   gate-once  ff_cold  0.001         0.40           647.6       86.1
   pl1        ss_cold  0.020         1.30           579.7       87.1
   pl1        ff_cold  0.001         0.27           617.9       88.1
   =========  =======  ============  =============  ==========  ===========

   The overshoot is largest at ``pre_layout=0``, where the caps cancel the
   most, and the project row ``postamp_step_overshoot`` holds it within 5% at
   every corner on the netlist that signoff simulates (3.17% at tt and
   4.73% at ss_hot). ``postamp_bandwidth_gate`` gives 612.4, 647.6,
   678.8 and 688.8 MHz at ss_cold, ff_cold, tt and ss_hot, so the 600 MHz
   limit holds, and the 660 MHz target at ss_cold is missed (note 5.22). The
   gain mismatch over ten samples (``postamp_ac``, ``pre_layout=0``) has a
   sigma of 0.214 dB at ss_cold and 0.199 dB at ff_cold, with the lowest
   samples at 52.85 and 52.56 dB. The step's mismatch was not run.

5.21 Wiring balance and P-N coupling closed
   The upper drain bar of each gain cell runs 2.3 um under the VSS ring and
   carried about 1 fF more than the lower one (note 5.18). Widening the
   lower bar symmetrically to 0.9 um balanced the cells but put it 0.16 um
   from a Via2 pad (M3.b), and the small neutralising caps at 1.62 um broke
   TM1.b. The lower bar is now widened downwards only, the input pair keeps
   its 0.5 um bars (the wider bar there gave 2.25 fF of imbalance), and the
   small caps stand 1.72 um apart. The s1 coupling came from the input
   neutralising caps, since the cell without them read 1.02 fF. Each
   12.5 um bottom plate lay over the drain strips and bar of both devices.
   The input pair is now drawn in runs of nine units (A9 B18 A9, still
   common-centroid), each cap sits over a run of its own device and is
   lifted 1 um towards its own bar. That gave 1.84 fF, and a lift of 2 um
   gave 1.51 fF but 1.03 fF of s1 imbalance. ``balance`` on the final cell
   reads 0.303 fF of largest difference and 1.84 fF of largest coupling, and
   ``signoff run signoff/postamp.toml`` passes (DRC, LVS, extraction, both
   rows, and the missing gate via caught by LVS).

5.22 Bandwidth target at ss_cold
   With the caps of note 5.20 the gate-once bandwidth is 612.4 MHz at ss_cold
   against the 660 MHz target. The caps cannot buy it back, because 5.5 and
   13.5 um already overshoot by 11% at ``pre_layout=0``. Three layout
   attempts at less capacitance were run, each on a copy of the final cell
   with ``postamp_ac_gate`` at ss_cold.

   The following table gives the three attempts.

   =========================================  ==============  ==========
   Attempt                                    Chain wiring    Bandwidth
                                              (fF)            (MHz)
   =========================================  ==============  ==========
   Input pair in runs, caps over own drains   421.1           612.4
   Loads as one stripe each, not split        421.4           612.2
   Upper bars 0.3 um, lower bars 0.5 um       416.8           614.0
   =========================================  ==============  ==========

   The first attempt is the one of note 5.21, which was kept. The cell
   before it gave 609.7 MHz, with the DRC mends of that note not yet made.
   The wiring is about 16 fF of the roughly 100 fF on a gain-cell node that
   six equal stages of 0.81 kohm imply at 612 MHz, so trimming it cannot
   give the 8% needed. The narrower bars gave 1.5 MHz
   and were not kept, because less node capacitance with the same caps
   raises the overshoot, which is already 4.73% at ss_hot. The target
   stays in ``signoff/pending`` with its best figure.

5.23 Kit DRC and LVS closed
   The no-fill copy now draws every no-fill layer in two tiles of 207.1 um
   with 0.5 um between them, because the kit's DRC merges touching shapes
   before it applies GFil.i. ``make kit`` ran the kit's full DRC with density
   and antenna on ``postamp_nofill.gds`` (67 s) and found only the global
   density minimums of a lone cell (AFil.g, M1.j to M5.j, TM2.c, one item
   each), which chip fill resolves. Antenna found nothing. For the kit's LVS,
   ``layout/cdl.py`` now writes the cell as that deck extracts it. The kit's
   tap PCells carry a substrate marker, so the deck puts every MOS and rppd
   body on a substrate net joined to VSS by one ptap1 device, whose area and
   perimeter the CDL takes from the drawn tap (2662.5 um2 and 8674.3 um). The
   split loads are written as two half-width stripes, the filter cap as its
   three MIM squares, the input bias resistors at their drawn 629.98 um, and
   the shorted dummies as ``layout/postamp.py`` records them. The kit's LVS
   then matches (``make kit``, 12 s).

5.24 No-fill on the metals alone
   A copy of the checked cell with no-fill tiles on the seven metal layers
   only (8, 10, 30, 50, 67, 126 and 134, datatype 23) passed Magic's LVS with
   its 948 devices, but the extracted wiring on the chain fell from 421 fF
   to 88 fF, because Magic's obstruction types on the metal planes shield the
   wiring from its coupling. The checked cell therefore carries no no-fill
   at all, and ``build/layout/postamp_nofill.gds`` holds every layer's
   no-fill for the chip. The item stays in ``signoff/pending``.

5.25 Rectifier noise with wire resistance
   ``make rc`` (Magic's RC netlist, ss_cold and ss_hot, nominal devices) gave
   the results in ``signoff/rc/results.md``. Gain and bandwidth hold (52.91
   and 51.12 dB, 801.1 and 884.8 MHz), but the rectifier noise at ss_hot
   reads 25.65 mV against 25 mV, where the capacitance-only netlist gives
   24.53 mV. With wire resistance the post-amplifier's supply current falls
   from 4.904 to 4.836 mA and its gain by 0.54 dB at ss_hot.

   An operating point and a 10 MHz AC point of both netlists at ss_hot
   (the ``postamp_ac`` decks with their control lines replaced) show where.
   Every tail's gate-source voltage lies within 1.1 mV of its diode's, the
   first two tails' above it, so the mirrors are not the cause. The second
   cell loses 0.34 dB of the 0.54 dB, and each later cell under 0.1 dB. Its
   tail drain (s2_t) sits at 148 to 163 mV against 177.8 mV, at the edge of
   saturation. VDD sags by up to 16 mV at the loads, and s1 spreads over
   26 mV (648 to 674 mV against 683.1 mV) along its 0.5 um Metal3 drain bars,
   which carry the first stage's 1 mA a side, and s2_t itself spreads over
   15 mV along the tail's drain bars.

   Three mends were run on copies of the final cell (``postamp_noise`` on
   the RC netlist at ss_hot). A 1 um Metal2 gate bus on the input pair, in
   place of 0.26 um, gave 25.27 mV, and a 2.1 um Metal4 source bar on top of
   it gave 25.30 mV. A second Metal4 strap across the tail rows of every
   cell, which should lift s2_t, gave 25.97 mV, and its vias also broke
   V3.a where they met the pair's source straps. None meets the limit, the
   wider bus adds 2.3 fF to each s1 node, and none was kept.

   The ``postamp_noise`` deck of ``make rc`` at ss_hot was then rerun with
   the wire resistors of chosen nets set to 1 mohm. The following table
   gives the runs.

   ============================================  ==========  ===============
   Wire resistors set to 1 mohm                  Resistors   Noise (mV)
   ============================================  ==========  ===============
   none                                          0           25.65
   VSS                                           8371        25.73
   VDD                                           74          23.80
   INP, INN, inp_g, inn_g, s1_p, s1_n, s1_t      773         23.68
   ============================================  ==========  ===============

   The excess lies in the VDD feed of the loads and in the input stage's
   own wiring, each alone enough to bring the figure under 25 mV, and not
   in the VSS wiring of the mirrors. Each load stripe reaches the VDD rail
   through its own narrow Metal4 column, so a column's resistance is in
   series with one side only. Strengthening the load columns and the
   input-stage wiring was not tried at that point. Note 5.26 closes the row.

5.26 Wire resistance on the input gates and the loads
   Each attempt of this note was run as ``postamp_noise`` of
   ``signoff/rc/rc.toml`` at ss_hot alone, on Magic's RC netlist of the
   changed cell (``signoff sim ... --corner ss_hot -j 1``), one at a time.

   The VDD rail was widened first, from 2 to 6 um of Metal4 with a Metal5
   strap of the same width stitched by five rows of Via4, which raises the
   cell by 4 um. The figure stayed at 25.72 mV, so the sag along the rail
   is not the cause, while with every VDD wire resistor of that cell at
   1 mohm it fell to 23.82 mV. The wire resistors of the VDD net
   include the single-via stacks at the supply ends of the load stripes,
   which the rail does not change.

   The ``.noise`` analysis of that cell was then rerun on a copy of its run
   folder with a summary point, which lists the integrated output noise of every wire resistor. Of the
   wire resistors' total, about 101 of 119 mV2 came from inp_g and inn_g,
   and almost all of it from one lumped resistor on each net between the
   coupling capacitor's plate and the first node of the input gate bus
   (38 ohm on inp_g and 51 ohm on inn_g). With only those two at 1 mohm the
   figure fell to 23.64 mV. Their thermal noise adds in full to the input,
   and the metal on that path is estimated at about 5 ohm, so most of it lay in
   the single Via3 and Via4 at the start of the input bars and the single
   Via2 of each gate link. Rows of four vias now take their place, and
   the input stage's gate link is 0.38 um wide on Metal2 and Metal3. The
   lumped resistor fell to 10.7 ohm on inp_g and 22.7 ohm on inn_g, where
   the difference is the 0.6 um Metal5 strap of the lower plate, which was
   not widened.

   Both ends of every load stripe then took a row of vias across the
   stripe (four on the input stage's 2 um stripes, two on the 1 um stripes
   of the gain cells), since a single-via stack at each end adds its
   resistance to one side's load. With Metal4 columns as wide as the rows
   the upper drain of the input stage carried 1.52 fF more than the lower
   one (s1_n 64.97 against s1_p 63.45 fF), because every column crosses the
   upper drain bar. The columns are therefore held to 0.86 um, which gave
   0.85 fF (64.29 against 63.44 fF).

   The following table gives the attempts.

   ===============================================  =============
   Attempt                                          Noise (mV)
   ===============================================  =============
   Cell of note 5.25                                25.65
   VDD rail 6 um, Metal5 strap                      25.72
   Via rows on the input gate path                  24.58
   Via rows on the load ends, columns as the rows   23.25
   Columns held to 0.86 um (kept)                   23.26
   ===============================================  =============

   The lower figures come partly from gain. Each single-via stack at a
   load end added its resistance to that side's load, so the via rows also
   lower the gain on the RC netlist. From the cell with the wider rail alone
   to the kept cell the input-referred noise at 100 MHz fell from 3.507 to
   3.381 nV/rtHz, and the rectifier figure by 9.6%.

   ``make rc`` on the kept cell (751 s of wall time) gives the results in
   ``signoff/rc/results.md``, which the following table repeats.

   ========================  ================  ===========  ===========
   Row                       Limit             ss_hot       ss_cold
   ========================  ================  ===========  ===========
   ``rc_postamp_gain``       at least 50 dB    50.60        52.21
   ``rc_postamp_bandwidth``  at least 600 MHz  869.2        788.4
   ``rc_rectifier_noise``    at most 25 mV     23.26        20.90
   ========================  ================  ===========  ===========

   The gain with wire resistance fell by 0.52 dB at ss_hot and 0.70 dB at
   ss_cold against the cell of note 5.25, and holds its limit by 0.6 dB at
   ss_hot. That run failed only on the pending row of the noise, which it
   asked to remove, and the row was removed. ``make rc`` was not run again
   after that.

   The kept cell measures 414.67 by 181.29 um (75,176 um2).
   ``signoff run signoff/postamp.toml`` passes with DRC, LVS, the missing
   gate via caught by LVS, a wiring balance of 0.85 fF (inp_g 60.13 against
   inn_g 59.28 fF, and s1 as above) and a P-N coupling of 1.84 fF. The
   fault patch now takes the Via2 out of both kinds of gate link.
   ``make kit`` on the kept cell (63 s) found only the lone-cell density
   minimums of note 5.23 (AFil.g, M1.j to M5.j, TM2.c, one item each),
   nothing from the antenna rules, and a match from the kit's LVS.

   The benches of the capacitance-only netlist were run on the kept cell
   with ``signoff sim signoff/acquisition.toml BENCH --corner C -j 1``. The
   following table gives them against the cell of note 5.25.

   ===================  =======  ===================  =========  =========
   Bench                Corner   Figure               Before     Kept cell
   ===================  =======  ===================  =========  =========
   ``postamp_ac``       ss_cold  gain (dB)            --         53.10
   ``postamp_ac``       ss_cold  bandwidth (MHz)      812.7      810.0
   ``postamp_ac_gate``  ss_cold  bandwidth (MHz)      612.4      610.98
   ``postamp_step``     ss_cold  overshoot (%)        4.54       4.52
   ``postamp_step``     ss_hot   overshoot (%)        4.73       4.71
   ``postamp_noise``    ss_hot   rectifier (mV)       24.53      24.53
   ===================  =======  ===================  =========  =========

   The nominal gain of the earlier cell at ss_cold was not recorded. The
   lowest of ten mismatch samples of ``postamp_ac`` at ss_cold gives
   52.63 dB. The via rows add a little capacitance to the input gates and
   the loads' drains, which costs 1.4 MHz of gate-once bandwidth.

6. Model, Logic and Flow
========================

Figures in this section come from ``signoff sim`` runs of ``model``,
``logic``, ``logic_reset`` and ``flow`` made while building them, at tt
unless the note names another corner. Those run folders were not kept.

6.1 Loading the compiled model
   The sign-off supplies the kit's compiled device models through
   ``SPICE_USERINIT_DIR``, so a deck of the model bench run by hand without
   it stops with "Unable to find definition of model" at the first rppd. A
   ``.spiceinit`` in the run folder would stand in the way of the kit's own,
   so the decks load ``frontend.osdi`` with ``pre_osdi`` in their control
   section and write none.

6.2 Logic outputs at the operating point
   Icarus takes no part in the operating point under ``d_cosim``, so the
   code lines start at 0 V and the asynchronous reset shows only at the
   first clock edge, 15.7 ns into the run. VCTRL then started at code 0,
   slewed through the band towards code 7, and the comparator fired at
   50 ns. The model's sweep deck holds the code lines at code 7 while RST_N
   is low, as the transistor logic does, and the logic bench judges code 7
   during the first reset only from the first clock edge. Power-up with an
   unknown state is the subject of ``logic_reset``, on the mapped gates.

6.3 Output delay of the co-simulation
   Every logic output crosses half the supply about 2.1 ns after the clock
   or RST_N edge that caused it, the bridges' default delays included. The
   logic bench closes each window of the timing table 3 ns after its "plus
   up to one clock period", and the latest DONE over eight release phases
   came 32.9 ns after its nominal time against 34.25 ns.

6.4 A hung simulation on a bad logic file
   With an unreadable ``.vvp``, ngspice either hung or ran on without the
   logic, printing only a warning. Both the logic bench and the model bench
   stop a run after a fixed time and treat any error line in its log as a
   failed simulation. Warnings are not failures in the model bench, because
   the extracted post-amplifier's operating point prints "singular matrix"
   at ss_cold before gmin stepping converges.

6.5 Comparator kickback in the characterisation
   The comparator pulls ENV down by 3.5 to 4 mV when it switches, so the
   level of an amplitude staircase at which it switches reads low, and the
   detector's law looked irregular. That level is left out of the fit, and
   the trip is placed between it and the level below. ENVREF also moves by
   about 1 mV with the signal, so each level takes the replica from its own
   window and not from the operating point.

6.6 Number of poles in the model
   Fitted from the low-frequency gain and the -3 dB point alone, one to three
   equal poles put the model 4 to 8 dB above the extracted post-amplifier at
   1.8 GHz, where the code above the in-band one sits. Six poles leave
   1.4 dB there, and 0.09 to 0.23 dB at 500 MHz over the four corners, so
   the model takes six.

6.7 KLU in the model's sweeps
   ``option klu`` made a model sweep run 3.5 times slower (20.5 s against
   5.7 s) and changed nothing in the trip deck, so no deck of the model uses
   it.

6.8 A placement without DONE
   The first cut of the model bench stopped with an error when a placement
   had no DONE, so the post-amplifier fault (a tenth of the output tail)
   voided the run instead of counting its placements. A placement without
   DONE now counts as misplaced, and ``stop_us`` takes the run's end, a
   lower bound that already lies beyond the limit. Under that fault the
   model's gain fell to 36.1 dB and its swing to 145 mVpp, and all sixteen
   in-band placements ended with MISS.

6.9 Mapped netlist missing from the build rules
   The synthesis rule named only the JSON netlist, although Yosys writes the
   Verilog netlist that the reset test reads beside it. With only the
   Verilog deleted, ``make logic`` would find nothing to do, and the reset
   test would fail on a missing file. This was found by reading the rule,
   not in a run. Both netlists are now targets of the one rule.

6.10 Roll-off of the model between and beyond its fitted points
   Six equal poles placed at the measured -3 dB point agreed within 0.15 dB
   at 500 MHz, which lies between the two points that the fit used, but
   erred by 0.33 dB at 300 MHz and 1.37 dB at 1.8 GHz at tt, because the
   chain falls faster above the band than six poles and droops more gently
   inside it. The pole count and placement are now fitted together, for the
   least worst error in dB over ten points of the AC sweep from 50 MHz to
   2.7 GHz. The points at which the model is judged (300 MHz, 600 MHz, the
   2 mVpp transient at 500 MHz, and 1.8 GHz) are not among them, and the
   count is searched from 1 to 20, so a changed amplifier needs no new
   choice. The errors of the model against the extracted post-amplifier
   (``model``) are shown below, in dB, model less transistors.

   ======== ===== ======= ======= ======= ==============
   Corner   Poles 300 MHz 600 MHz 1.8 GHz 2 mVpp 500 MHz
   ======== ===== ======= ======= ======= ==============
   tt       11.2  +0.096  -0.071  +0.105  -0.222
   ss_hot   12.5  +0.182  -0.080  +0.170  -0.203
   ss_cold  11.3  +0.196  -0.105  +0.268  -0.179
   ff_cold  9.4   +0.040  -0.057  +0.062  -0.187
   ======== ===== ======= ======= ======= ==============

   The fitted gain is the level that centres the errors, 51.80 dB at tt
   against a peak of 52.09 dB, because the chain already droops by 0.5 dB
   at 100 MHz. Every placement still stopped on its in-band code by
   2.03 us at every corner. With the output-tail fault
   (``postamp_output_tail``, layout rebuilt) the fit took 8.5 poles at
   36.07 dB, and all sixteen placements ended with MISS at tt.

6.11 Sampling instant of the logic bench
   The logic bench accepted a comparator sample anywhere in the two clock
   periods before a tick and followed DONE for two steps, so four slips of
   the logic passed it. The bench now takes each tick's decision from CMP at
   the CLK rise two periods before the tick, places CMP edges from a bench
   source 3 ns either side of that rise and of the rise one period later at
   ticks 3 and 8, and follows DONE and MISS for 2.4 us. Each slip below was
   run once as a patch on a copy of the RTL (``logic`` at tt, model card
   fitted in the run). The patches are kept as
   ``tests/faults/logic_*.patch``, and have no entry in the configuration,
   where only the specified logic fault ``logic_prescale_preset`` stands.

   ================================= =========================== ========
   Slip                              Patch                       Failures
   ================================= =========================== ========
   third synchroniser stage          logic_sync_third_stage      13
   decision from the first stage     logic_sync_first_stage      12
   synchroniser on the falling edge  logic_sync_falling_edge     8
   DONE cleared three ticks later    logic_done_cleared          30
   ================================= =========================== ========

   The unpatched RTL gave 0 failures in the same bench.

6.12 Routed netlist not the simulated one
   The OpenROAD flow synthesised the RTL itself into 34 cells, while the
   reset test and the transistor benches take the 33 cells of
   ``flow/synth.ys``. The flow now places that netlist
   (``SYNTH_NETLIST_FILES``), checks that its copy is the same file, and
   runs the reset test on its routed netlist as well. It routed with no
   violation, 24.16 ns of setup slack at the slow corner and 0.12 ns of hold
   slack at the fast corner, and the routed netlist left no output unknown
   after reset (``flow`` at tt).

6.13 Roll-off of the neutralised chain
   Once the post-amplifier's neutralisation was sized for the gate-once
   netlist, its response stayed flat longer and then fell faster. The fit
   of equal poles left 1.28 dB at its own ten points at tt (best at 19.75
   poles), over the 1 dB that the fit accepts, so the model bench stopped
   and none of the model rows was measured. The model now takes a knee
   parameter, ``sharp``, with the chain's gain falling as
   (1 + (f/f_p)^(2 sharp))^(-npole/(2 sharp)), which is npole equal poles
   at 1 and bends more sharply above it. The fit searches sharp over 1 to 3
   with npole and the pole. On the final cells the fit left 0.34 dB at its
   own points at tt with 9.1 poles and a sharpness of 1.5 (hand run of the
   fit on the bench's AC table), and the model bench gave an agreement of
   0.393 dB and 0.031 dB at 1.8 GHz at tt, and 0.414 dB and 0.341 dB at
   ss_cold, with every placement stopped by 2.03 us (``signoff sim``,
   before the CI run).

7. Layout of the RSSI and Comparator
====================================

Figures in this section come from ``signoff run signoff/rssi.toml`` and
``signoff run signoff/comparator.toml`` (DRC, LVS, extraction and the wiring
balance), from the kit's own DRC and LVS decks, and from ``signoff sim``
runs of the benches named in each note on the merged extracted netlists of
both cells. Notes 7.1 to 7.10 were run on the first drawing, whose checked
cell still held the no-fill shapes, and their run folders were not kept.
Note 7.11 shows that their capacitance figures are about half the true
ones. Notes 7.11 to 7.14 name their run folders under ``build``.

7.1 No-fill shapes and Magic's extraction
   With the kit's no-fill shapes of every layer over the whole RSSI, Magic
   and netgen found no rppd against 10 in the schematic, 118 PMOS against
   11 and 139 nets against 19. Magic reads Activ:nofill (1/23) as an
   obstruction that takes the place of the diffusion and the poly resistor
   body under it, so those devices vanish from its netlist. With the metal
   and GatPoly no-fill shapes alone, LVS matched, but the capacitance was
   still short (note 7.11). The checked cell now carries no no-fill shape,
   and the copy for the chip carries every layer's (note 7.11). One
   GatPoly:nofill shape over the whole 440 um cell broke GFil.i, which
   allows no merged no-fill shape wider than 400 um, so the Activ and
   GatPoly no-fill shapes are drawn block by block.

7.2 pSD space between PMOS units
   PMOS units 0.6 um apart leave 0.24 um between their pSD, and DRC found 50
   pSD.b violations (0.31 um). Each PMOS row now has one pSD shape over all
   its units.

7.3 Corners of the n-well rings
   The first n-well rings put the contacts of the side pieces 0.155 um from
   those of the top and bottom pieces (Cnt.b, 0.18 um), and the ring's own
   Metal1 stopped 0.02 um inside the Metal1 of the kit's ntap1, which left
   notches (M1.b). The side pieces now stop 0.3 um short of the corners, and
   the ring's Metal1 covers the PCell's.

7.4 Gate bars of single narrow fingers
   The gate bar of a single-finger unit is as wide as its finger, so the
   0.25 um dummies of the comparator's second stage put their gate contact
   0.045 um inside the poly (Cnt.d, 0.07 um) and the 0.13 and 0.25 um units
   had Metal2 bars of 0.14 um2 (M2.d, 0.144 um2). Every unit, dummies
   included, now has a gate bar at least 0.6 um wide.

7.5 Mismatch of the merged netlist
   ``layout/reduce.py`` writes each group of identical extracted units once
   with m, and ngspice gives the copies of an m line one mismatch draw.
   The kit's model divides the spread of that draw (threshold and mobility)
   by the square root of m times w times l, so one draw for a group of m
   units has the spread of their sum. In the RSSI the four replica copies
   become two lines of m=8 (one for each orientation of the fingers) where
   the schematic has four devices, which draw the same threshold spread.
   Only the kit's offsets of width and length (4 and 2 nm) are drawn once
   a line and not scaled. At L 1.05 um the length offset moves a rectifier
   by under 0.1 mV. Over ten samples at tt (``trip``) the schematic gave
   176.79 to 193.33 mVpp (sigma 5.01 mVpp) and the extracted cells 178.34
   to 195.63 mVpp (sigma 4.78 mVpp), and at 600 MHz 226.5 to 248.3 mVpp
   (sigma 6.65) against 227.06 to 249.22 mVpp (sigma 6.25). The merged
   netlist keeps the matched devices' mismatch, and the merge was left as
   it was.

7.6 Kit DRC with density and antenna rules
   ``run_drc.py --path=build/layout/CELL.gds --topcell=CELL --mp=1
   --density_thr=1 --antenna --run_dir=build/kitdrc/CELL`` found no
   antenna violation and no main or maximal rule violation on either cell.
   Both fail the nine global minimum-density rules of a chip (AFil.g,
   GFil.g, M1.j to M5.j, TM1.c and TM2.c), because a cell alone carries no
   fill. On the RSSI, Activ covers 6.1% against 35%, GatPoly 3.9% against
   15%, Metal1 to Metal5 0.5 to 14.0% against 35%, TopMetal1 13.1% and
   TopMetal2 none against 25%. These are not mended in the cells, since
   their no-fill shapes keep fill out on purpose, and they stay in
   ``signoff/pending`` for the chip level.

7.7 Kit LVS
   ``run_lvs.py --layout=build/layout/CELL.gds --netlist=CELL.cdl
   --topcell=CELL --run_dir=build/kitlvs/CELL``, with the CDL written from
   the schematic by ``layout/cdl.py``, reports that the netlists do not
   match on either cell. In its extraction the bulk of every transistor and
   rppd lies on a net of its own, apart from the supply and tail nets that
   the tap rings are wired to, and the shorted dummies stay as devices,
   which the schematic lacks. Port names are read from the labels on
   datatype 25. The cause of the open bulk nets was not found in the time
   given, and the finding stays in ``signoff/pending``. Magic and netgen in
   ``signoff/rssi.toml`` and ``signoff/comparator.toml`` match both cells.

7.8 Wiring of the first drawing
   These figures are from the short extraction of note 7.11. Every net
   runs in one channel, so the rectifier gates and the follower
   outputs carry their own track. The extracted wiring is 8.7 fF on each
   rectifier gate (lpfp, lpfn) against the 5 fF estimate, 3.9 fF on each
   follower output, 6.1 fF on each follower gate and 22.2 to 22.3 fF on
   each low-pass input (lpfap, lpfan), mostly the bottom plate of the 4 pF
   coupling capacitor. The largest P-N difference is 0.091 fF in the RSSI
   and 0.013 fF in the comparator, whose first-stage nodes carry 5.4 fF
   each against the 3 fF estimate. At tt the trip moved by 1 to 2 mVpp
   (note 7.5).

7.9 Benches on the first drawing
   These figures are from the short extraction of note 7.11, and note 7.14
   replaces them. With both cells extracted and merged, ``trip`` over ten
   samples gave the
   trip and its sigma below, all inside the 150 to 220 mVpp window, with
   the 600 MHz trip under 300 mVpp and every sigma inside the 10 mVpp
   budget.

   ========  ===================  =====  ===================  =====
   corner    trip (mVpp)          sigma  trip at 600 MHz      sigma
   ========  ===================  =====  ===================  =====
   tt        178.34 to 195.63     4.81   227.24 to 249.40     6.37
   ss_hot    177.00 to 198.27     5.80   228.36 to 257.48     8.04
   ss_cold   171.39 to 187.08     4.62   221.88 to 243.08     6.29
   ff_cold   183.07 to 199.55     4.76   231.94 to 251.80     6.02
   ========  ===================  =====  ===================  =====

   ``noise_trip`` at tt, on the layout before the dummy resistor stripes
   were tied to VSS (note 7.10), gave an rms ratio of 0.955,
   no idle rise and a trip of 168.04 mVpp, and ``postamp_noise`` gave
   20.99 mV at tt and 22.84 mV at ss_hot at the rectifier input against
   25 mV. The ``model`` bench at tt, on
   the earlier layout, measured the comparator at 8.39 and 8.32 ns for
   10 mV of overdrive, rising and falling, with 10.30 mV of hysteresis,
   against 9.11 ns on the schematic with its wire loads. Part of that gain
   is the gate-to-contact capacitance that the extracted netlist leaves out
   (``pre_layout=0``). A trip sample took 91 s of CPU at tt and 102 s at
   ff_cold, two runs at once, against 40 s and the schematic's 36 and
   60 s. Run alone by ngspice on one thread, one tt sample took 60 s, and
   41 s with the RSSI as its schematic, so the extracted RSSI, with 96 rppd
   stripes where the schematic has 13 resistors, costs about a third. The
   budget stays open in ``signoff/pending``.

7.10 Floating dummy stripes in the RC netlist
   The dummy stripes at the ends of each resistor bank had their ends
   shorted and no other tie, which Magic's capacitance netlist simulated,
   but in its RC netlist (``parasitics = "rc"``) the operating point of
   ``trip`` at ss_cold failed on a singular matrix at a dummy's node and
   both samples gave no value. The dummies are now tied to VSS. On the RC
   netlists of both cells, merged as in the capacitance flow, two samples
   at ss_cold gave a trip of 180.17 to 185.94 mVpp and 264.31 to
   273.51 mVpp at 600 MHz, with warnings of a singular matrix at internal
   nodes of the load stripes before gmin stepping converged. A sample took
   about 260 s of CPU. Against the capacitance netlist at ss_cold (171.39
   to 187.08 and 221.88 to 243.08 mVpp over ten samples) the wire
   resistance raises the 600 MHz trip by about 30 mVpp. The likely cause,
   not confirmed by a run, is the series resistance of the narrow low-pass
   routes, since lpfp and lpfn reach the rectifier gates behind 0.65 kohm
   of R2 on 0.3 um Metal2 gate buses along the rectifier row. The row still
   holds, with less margin. Shorter and wider low-pass
   and follower routes were not tried, and ss_hot was not run on the RC
   netlists.

7.11 No-fill shapes and the extracted capacitance
   With the metal and GatPoly no-fill shapes left in the checked cell,
   Magic's IHP rules read datatype 23 as obstruction types and extracted
   about half the wiring capacitance. On the RSSI, Magic wrote 1033 fF in
   440 capacitor lines with the no-fill shapes and 1960 fF in 701 lines
   without them. Every figure of notes 7.8 and 7.9 (0.091 fF of P-N
   difference, 82.5 fF of wiring on the RSSI's signal nodes, the trips)
   came from that short extraction. The checked cell now carries no no-fill
   shape, and ``write_cell`` writes the same cell with all of them to
   ``build/layout/CELL_nofill.gds`` for the chip, as for the post-amplifier.

   On the true extraction the first drawing failed both balance rows. The
   table below gives its capacitance on each signal node and between the P
   and N nodes of each pair (``--balance`` on ``build/extracted``).

   ========  =================  =================  ============
   pair      P (fF)             N (fF)             P to N (fF)
   ========  =================  =================  ============
   INP/INN   10.28              10.25              4.25
   folp      43.62              43.29              12.97
   bufp      119.62             125.57             50.73
   lpfap     43.84              38.94              3.14
   lpfp      154.43             144.53             71.56
   cmp INP   25.18              22.26              11.58
   left      41.01              41.93              20.06
   ========  =================  =================  ============

   The RSSI's largest difference was 9.895 fF with 734.38 fF on its ten
   signal nodes, and the comparator's 2.915 fF with 130.38 fF, against the
   1 fF row. The schematic had been sized for 5 fF on lpfp, lpfn, bufp and
   bufn and 3 fF on the comparator's internal nodes. With ten samples of
   ``trip`` at tt and at ss_hot on these netlists (``build/true/trip_tt``,
   ``build/true/trip_ss_hot``) the comparator never rose within either
   ramp of the bench in any sample, so neither trip was measured.

7.12 Signal wiring on the true extraction
   The loads of note 7.11 came from the channel. Every net with pins above
   and below it was bridged at the cell's left edge, so lpfp and lpfn ran
   about 400 um below and 230 um above the bridge on adjacent tracks
   0.9 um apart, and the drain bars of the interleaved follower sources
   ran bufp beside bufn along the whole 114 um row. The RSSI was placed
   again along its signal path:

   * The followers lie below the input coupling capacitors, each with its
     own row of current sources beside it, P to the left and N mirrored to
     the right. The sources are no longer interleaved, because their
     mismatch mostly moves the DC level of bufp and bufn, which the 4 pF
     capacitors block.
   * The signal pair is a row of its own (P N N P between dummies) below
     the low-pass resistors, with its two gate buses and its pins 3 um
     apart. The replica row keeps the threshold diode and the replica
     copies interleaved.
   * The bridge of each pair sits beside its lower pins, P to the left of
     them and N to the right, in place of the cell's left edge.
   * One or two empty tracks keep the P and N tracks of every pair apart,
     and the tracks are ordered so that both wires of a pair have the same
     neighbour at the same distance (ENV below lpfap, ENVREF above lpfan).
   * XCbn lies 9 um from XCbp in place of 3 um, because their facing plates
     gave 1.7 fF of the bufp-bufn coupling and 0.9 fF of lpfap-lpfan.
   * XR2p and XR2n are banks of their own, between dummies.

   In the comparator the input pair comes first, next to the ports, an
   empty track lies between INP and INN and between left and right, and
   the rows of the pair, the loads and the second stage have their buses,
   bars and pins 3 um apart.

   The table below gives the extracted capacitance of the final cells
   (``signoff run`` into ``build/final/signoff_rssi`` and
   ``build/final/signoff_comparator``, both SIGNOFF PASS).

   ========  =================  =================  ============
   pair      P (fF)             N (fF)             P to N (fF)
   ========  =================  =================  ============
   INP/INN   8.24               7.70               1.49
   folp      25.24              24.49              1.21
   bufp      48.54              48.40              0.54
   lpfap     38.75              38.94              0.52
   lpfp      21.24              22.01              1.58
   cmp INP   12.25              13.13              2.52
   left      36.99              37.82              10.40
   ========  =================  =================  ============

   The RSSI's largest difference is 0.773 fF with 283.54 fF on its signal
   nodes, and the comparator's 0.887 fF with 100.19 fF. Every RSSI pair
   couples by less than 2 fF. The comparator's INP-INN coupling of 2.52 fF
   and left-right coupling of 10.40 fF do not meet the 2 fF target. Two
   empty tracks in place of one lowered them only to 2.07 and 9.07 fF and
   moved the INP-INN difference to 1.24 fF, so the left-right coupling
   lies mostly inside the rows, most likely in the cross-coupled loads,
   whose gates run beside their own drains. Its cause was not traced
   further. The RSSI grew from 439.96 by 112.37 um to 502.55 by 143.37 um,
   mostly from the empty tracks, and the comparator from 163.79 by 29.11 um
   to 188.99 by 40.13 um.

7.13 Low-pass for the drawn wiring
   The rectifier gates carry 21.24 and 22.01 fF of wiring against the 5 fF
   that the schematic was sized for, about 4% more than the gate behind R2
   (0.43 pF, estimated from the gate area). R2 was trimmed from 0.65 to 0.626 kohm (l 4.8 to 4.62 um), so
   that the second pole and the noise bandwidth at the rectifier input stay
   where they were. The follower outputs carry 48.5 fF, with 38.8 fF more on
   the bottom plates of the 4 pF capacitors, against 5 fF, which by estimate
   lowers the first pole (about 476 ohm of follower output) by a fifth. Holding
   that pole would take about a quarter more follower current, which was
   not done. Before the trim, seven samples of ``trip`` at tt, from a run
   that was stopped and whose folder was not kept, gave 186.30 to
   202.41 mVpp and 245.96 to 269.68 mVpp at 600 MHz, about 7 and 19 mVpp
   above the first drawing's short extraction, range for range (note 7.9).

7.14 Benches on the rewired cells
   With both rewired cells extracted and merged, and R2 trimmed (note
   7.13), ``trip`` over ten samples at each corner gave the figures below
   (``signoff sim signoff/acquisition.toml trip --corner C --samples 10
   -j 2 --out build/final/trip_C``). Every trip lies in the 150 to
   220 mVpp window with its sigma inside 10 mVpp, and every 600 MHz trip
   under 300 mVpp.

   ========  ===================  =====  ===================  =====
   corner    trip (mVpp)          sigma  trip at 600 MHz      sigma
   ========  ===================  =====  ===================  =====
   tt        185.90 to 202.21     5.37   244.13 to 267.25     7.82
   ss_hot    182.97 to 205.45     7.28   244.59 to 279.34     11.4
   ss_cold   179.93 to 195.04     4.61   239.60 to 261.30     6.78
   ff_cold   192.42 to 208.12     4.82   249.24 to 271.29     6.81
   ========  ===================  =====  ===================  =====

   ``noise_trip`` at tt (``build/final/noise_trip_tt``) gave an rms ratio
   of 0.951, no idle rise and a trip of 182.9 mVpp with the seeded noise
   against 205.2 mVpp without it, and ``postamp_noise`` at ss_hot
   (``build/final/postamp_noise_ss_hot``) gave 23.01 mV at the rectifier
   input against 25 mV, up from 22.84 mV on the first drawing. One trip
   sample at tt took 72.3 s of CPU run alone by ngspice on one thread
   (``build/final/cpu_tt``), against 60 s on the first drawing's short
   extraction and the 40 s budget.

   The kit's full DRC deck with density and antenna rules
   (``run_drc.py --mp=1 --density_thr=1 --antenna`` on
   ``build/layout/CELL_nofill.gds``, run in ``build/final/kitdrc``) found
   no antenna, main or maximal violation on either cell. Each cell alone
   fails the nine global minimum-density rules. On the RSSI, Activ covers
   4.7% against 35%, GatPoly 3.0% against 15%, Metal1 to Metal5 0.3 to
   9.6% against 35%, TopMetal1 8.9% and TopMetal2 none against 25%. On the
   comparator, Activ covers 9.8%, GatPoly 4.0%, Metal1 to Metal5 0 to
   13.4% and neither top metal any. The kit's LVS (``run_lvs.py`` in
   ``build/final/kitlvs``) with the plain CDL of ``layout/cdl.py`` does not
   match either cell, for the causes of note 7.7. The drawn mode of
   ``layout/cdl.py``, which matches the post-amplifier, puts every body on
   one substrate net, while these cells also have n-well bodies on VDD,
   the comparator's tail and the follower outputs, so it was not used.

7.15 RSSI input load on the post-amplifier
   On the rewired RSSI the post-amplifier's gate-once bandwidth at ss_cold
   fell to 583.94 MHz (``signoff sim`` of ``postamp_ac_gate``), against
   612.47 MHz with the RSSI as its schematic. With every capacitor of the
   extracted RSSI on INP, INN, folp and foln set to zero the figure was
   616.84 MHz, so the loss lies in that wiring: about 8 fF on each input and
   25 fF on each follower gate, which the 0.75 pF coupling capacitors pass
   almost whole to OUTP and OUTN. The schematic carried no wire load on
   folp or foln. The follower must sit next to its coupling capacitor with
   a short gate, which was not done, so ``postamp_bandwidth_gate`` stays in
   ``signoff/pending`` with this figure.

7.16 Trip with wire resistance
   ``make rc`` on the final cells (Magic's RC netlists of the
   post-amplifier, RSSI and comparator, nominal devices, ss_cold and
   ss_hot) held the post-amplifier rows: gain 52.21 and 50.61 dB, bandwidth
   743.7 and 819.0 MHz, rectifier noise 18.69 and 20.63 mV. The trip did
   not hold. At ss_cold the comparator rose at 208.6 mVpp on the 200 MHz
   ramp, against 181.5 to 196.8 mVpp over ten samples on the
   capacitance-only netlist, and never rose on the 600 MHz ramp, whose top
   is 302 mVpp. At ss_hot it rose on neither ramp (tops 224 and 302 mVpp).
   The first drawing's RC run had shown about 30 mVpp more at 600 MHz
   (note 7.10), and the likely cause is the same: the series resistance of
   the low-pass and follower routes ahead of the rectifier gates adds to
   R2 (0.626 kohm) and lowers the low-pass corner, and at ss_hot the
   follower's own pole falls with it. The mend is wider and shorter
   low-pass routes, with R2 trimmed for what remains. It was not made, and
   both trip rows of ``signoff/rc/rc.toml`` stay in ``signoff/pending``.
