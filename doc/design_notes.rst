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

7. Layout of the RSSI and Comparator
====================================

Figures in this section come from ``signoff run signoff/rssi.toml`` and
``signoff run signoff/comparator.toml`` (DRC, LVS, extraction and the wiring
balance), from the kit's own DRC and LVS decks, and from ``signoff sim``
runs of the benches named in each note on the merged extracted netlists of
both cells, run while drawing. Those run folders were not kept.

7.1 No-fill shapes and Magic's extraction
   With the kit's no-fill shapes of every layer over the whole RSSI, Magic
   and netgen found no rppd against 10 in the schematic, 118 PMOS against
   11 and 139 nets against 19. Magic reads Activ:nofill (1/23) as an
   obstruction that takes the place of the diffusion and the poly resistor
   body under it, so those devices vanish from its netlist. With the metal
   and GatPoly no-fill shapes alone, LVS matched. Activ:nofill now covers
   the MIM capacitors only, and the datasheet tells the integrator. One
   GatPoly:nofill shape over the whole 440 um cell broke GFil.i, which
   allows no merged no-fill shape wider than 400 um, so that layer is drawn
   block by block.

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

7.8 Wiring of the drawn cells
   Every net runs in one channel, so the rectifier gates and the follower
   outputs carry their own track. The extracted wiring is 8.7 fF on each
   rectifier gate (lpfp, lpfn) against the 5 fF estimate, 3.9 fF on each
   follower output, 6.1 fF on each follower gate and 22.2 to 22.3 fF on
   each low-pass input (lpfap, lpfan), mostly the bottom plate of the 4 pF
   coupling capacitor. The largest P-N difference is 0.091 fF in the RSSI
   and 0.013 fF in the comparator, whose first-stage nodes carry 5.4 fF
   each against the 3 fF estimate. At tt the trip moved by 1 to 2 mVpp
   (note 7.5).

7.9 Benches on the extracted cells
   With both cells extracted and merged, ``trip`` over ten samples gave the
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
