.. ============================================================================
.. design_review.rst  review of the plan, failing cases and fixes
.. ============================================================================

=========================
Design Review of the Plan
=========================

1. Findings
===========

The plan was worked through by reviewers who had no part in it, with hand
calculations from the kit's model cards and no circuit simulation. A second
set of cases came later from a reading of the plan and the specification. The
table below keeps each failing case, its severity, the fix and the run that
covers it. Runs named here are benches of ``signoff/acquisition.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tails biased from IREF hold I x R, so each gain cell follows gm/ID.
       At ss_hot the chain loses 11 to 15 dB, a 2 mVpp input gives about
       180 mVpp and the sweep ends on MISS.
     - serious
     - Constant-gm reference whose rppd resistor matches the loads, with a
       start-up circuit.
     - ``postamp_ac`` and ``postamp_tran`` at all four corners,
       ``bias_start``, ``sweep``
   * - 2
     - The bench source noise, amplified by 55 dB over a 1 GHz noise
       bandwidth with a 0.6 mA input stage, gives about 70 mV rms at the
       rectifier and the detector trips on noise alone.
     - serious
     - Gain held to 51 to 54 dB, 2 mA input stage, low-pass ahead of the
       rectifier, noiseless trip at 190 mVpp.
     - ``postamp_noise`` (estimate from ``.noise``), row ``rectifier_noise``
       of 25 mV rms at every corner
   * - 3
     - The offset-loop margin falls with the higher gain of ff_cold, to 53
       to 55 deg against 60 deg.
     - serious
     - 70 deg planned at typical, other poles ten times above crossover.
     - ``postamp_loop`` at all four corners
   * - 4
     - A buffer error of -4.6 mV moved the in-band IF to DC at the old
       bench slope of 65 MHz/mV, and the AC coupling passed nothing.
     - minor
     - Bench slope lowered to 39 MHz/mV, buffer error under 2.5 mV (3 sigma)
       with large input devices.
     - ``dac_dc``, ``sweep``
   * - 5
     - A DC replica matches a sine only for one detector law, and the
       replica's own offset moves the trip by 1.6% per mV.
     - minor
     - Rectifier pairs of at least 13 um2 per device, trip checked at both
       temperature ends.
     - ``trip`` with 10 mismatch samples at each corner
   * - 6
     - The CPU budget left out the trip runs and a carrier-level model, about
       156 CPU-minutes in all.
     - minor
     - Model driven by IF amplitude and frequency, trip run under a minute.
     - CI run time, recorded in the README; the sweep and trip runs are
       still over their budgets and listed in ``signoff/pending``
   * - 7
     - Two 500 MHz poles ahead of the rectifier pass only 0.41 at 600 MHz, so
       an in-band 600 MHz IF at the minimum swing of 400 mVpp does not trip
       and the sweep runs on to MISS.
     - serious
     - RSSI low-pass corner raised so that a 600 MHz IF trips at every
       corner while the 200 MHz trip window holds.
     - ``trip`` prints ``trip600_mvpp``, row ``trip_600mhz`` of at most
       300 mVpp; the model's 600 MHz placements wait for the model and are
       listed in ``signoff/pending``
   * - 8
     - No minimum reset time after power-up is given. If RST_N is released
       before the bias and offset loop have settled, code 4 is judged with
       no tail current and the sweep ends on MISS.
     - serious
     - RST_N must stay low for at least 5 us after VDD reaches 90%, as the
       README states.
     - ``power_up`` (supply ramp of bias, post-amplifier, RSSI and
       comparator), row ``reset_hold`` of at most 5 us

2. Second Round
===============

The plan was changed after the first cut had run, with mismatch rows on the
post-amplifier gain and the buffer error, a stability row on the bias core,
CPU budgets, crossed-corner and seeded-noise runs, and the layout of the
post-amplifier. A reviewer with no part in the plan worked the changed plan
against its budgets and limits, and where a run of the first cut could show a
case, against that run. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The schematic reached 705 MHz at ss_cold with 3 to 5 fF of wiring a
       node. Wiring of 8 fF, and the coupling between side-by-side P and N
       wires, which a differential signal sees twice, put the extracted
       bandwidth near 640 to 650 MHz, under the 660 MHz margin.
     - serious
     - Wire budget of 8 fF a gain-cell node, 15 fF at the input gates and
       2 fF between P and N, with the rppd body, on the schematic before
       drawing. The chain must then reach 700 MHz at ss_cold.
     - ``postamp_ac`` at all four corners, schematic with budgeted wiring,
       then extracted
   * - 10
     - A gain sigma of 1.25 dB at ff_cold (49.96 to 54.01 dB over ten
       samples) misses 50 dB about one run in two. The core's threshold
       mismatch moves every cell's gm at once.
     - serious
     - Gain sigma budgeted at 0.4 dB over the core, the tail mirrors and the
       residual offset, by device area on the schematic.
     - row ``postamp_gain_mismatch``, ten samples at each corner
   * - 11
     - CI at 240 CPU-minutes fills a 2-core machine's 120-minute limit with
       perfect packing, before synthesis, layout checks and extraction.
     - serious
     - CI under 180 CPU-minutes with a serial path under 20 minutes,
       per-run budgets measured with two runs at once.
     - CI run time and CPU-minutes in the README
   * - 12
     - At ss transistors with best-case resistors at 125 C, and at ff
       transistors at 1.08 V and 125 C, a constant-gm cell's I x R doubles
       and the next pair leaves its tail without headroom (48.8 and 47.4 dB
       on the first cut).
     - serious
     - Cells biased nearer weak inversion, every block's shortest bench run
       at eighteen crossed conditions, a mended case kept as a row.
     - ``make crossed`` (recorded in ``signoff/crossings/results.md``),
       ``signoff/crossed.toml``
   * - 13
     - The equaliser output is high-impedance on both sides, so a loop break
       with a DC-closing inductor misplaces the dominant pole.
     - serious
     - Loop gain by double injection (Tian probe), backed by a current kick
       in a transient at each corner.
     - ``bias_loop``, row ``bias_loop_margin``
   * - 14
     - Noise at the rectifier input was estimated at 28.7 mV rms at 125 C and
       54 dB, over the 25 mV budget.
     - minor
     - None in the plan. The ``.noise`` bench gives the figure at each
       corner, and the seeded-noise transient reports the trip with noise.
     - ``postamp_noise``, ``noise_trip``

3. Measured Cases of the First Cut
==================================

The first cut was run at mismatch samples and crossed corners outside CI,
with ``signoff sim`` on the schematic. Each case below failed or came close
on the first cut and is held by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Case
     - First cut
     - Against
     - Covered by
   * - ``postamp_ac``, ff_cold, ten samples
     - 49.96 to 54.01 dB, sigma 1.25 dB
     - 50 dB in every sample
     - row ``postamp_gain_mismatch``
   * - ``postamp_ac``, ss_hot, ten samples
     - 50.55 to 52.83 dB, sigma 0.67 dB
     - 50 dB in every sample
     - row ``postamp_gain_mismatch``
   * - ``postamp_ac``, ss, best-case passives, 1.08 V, 125 C
     - 48.76 dB
     - 50 dB
     - ``make crossed``, ``signoff/crossed.toml``
   * - ``postamp_ac``, ff, best-case passives, 1.08 V, 125 C
     - 47.41 dB
     - 50 dB
     - ``make crossed``, ``signoff/crossed.toml``
   * - ``postamp_ac``, ss, worst-case passives, 1.32 V, -40 C
     - 55.07 dB, 732 MHz
     - noise at the rectifier grows with the gain
     - ``make crossed``
   * - ``buffer_ac``, ss, worst-case passives, 1.32 V, -40 C
     - code 6 operating point failed, loop gain near -176 dB
     - a loop gain and a margin for every code
     - row ``x_buffer_margin`` in ``signoff/crossed.toml``
   * - ``dac_dc``, ten samples at each locked corner
     - 0.24 to 2.47 mV
     - 5 mV in every sample
     - row ``ladder_in_range_mismatch``
   * - ``dac_dc``, ff, best-case passives, 1.08 V, 125 C
     - 2.36 mV (0.66 mV at the locked corners)
     - 5 mV with mismatch
     - ``make crossed``
   * - ``.ci/run`` on a clean clone, 8 cores shared with other runs
     - 188 CPU-minutes, 65 minutes of wall time
     - 180 CPU-minutes with the layout, extracted benches and model
     - CI run time in the README
   * - ``trip``, ten samples at each locked corner and two crossings
     - sigma 9 to 14 mVpp
     - sigma at most 10 mVpp
     - row ``trip_level``

4. Cases Without a Fault
========================

The reviewers also worked the cases below and found them sound: DONE for an
in-band code 4 at 969 to 1032 ns, a reset in mid-sweep or after DONE, buffer
settling at ss_hot, the ladder range at ss_cold, the replica threshold over
temperature, and the envelope ripple within each step.

In the second round the reviewer also found these sound: the power budget,
the ladder taps and span, the stop times for codes 4 and 0, the sampling
slack, the output at code k+1 at ff_cold, the level of the 3.3 and 4.8 GHz
IFs, the swing at ff_cold, the chain's headroom at the locked ss_cold corner,
the buffer's input range at ss, 1.32 V and -40 C, and the envelope against
noise with no signal.

5. Third Round: the Drawn Post-Amplifier, the Model and the Logic
=================================================================

The whole specification had been built and signed off, with the
post-amplifier drawn and extracted with capacitance only. Three reviewers
with no part in the design read the circuits, benches, layout, model, logic
and flow, and confirmed each suspected fault by a run on a clean clone. A
netlist named below other than the one CI simulates was made for that
review only. The findings and the runs that now cover them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The IGM and IOUT mirror diodes sat in the loop row, and the reference
       currents ran along a 250 um Metal2 bus past every tail, whose sources
       sat on another part of VSS. On Magic's RC netlist at ss_cold the
       post-amplifier drew 3.76 mA against 3.38 mA, its gain rose from 53.0
       to 57.9 dB and its bandwidth fell to 594.9 MHz. At ss_hot the noise at
       the rectifier input reached 31.8 mV rms against 25.
     - serious
     - Every mirror diode placed among its tails on their shared VSS, with
       the reference current entering at the diode. The drawn cells are also
       run with wire resistance outside CI.
     - ``make rc`` (``postamp_ac`` and ``postamp_noise`` at ss_cold and
       ss_hot on Magic's RC netlist), results in ``signoff/rc/results.md``
   * - 16
     - Sign-off simulates Magic's netlist with ``pre_layout=0``, which drops
       the kit's gate-to-contact capacitance, while Magic's rules hold poly to
       Metal1 but not poly to the contacts. With ``pre_layout=1`` the same
       netlist gave 479 MHz at ss_cold against 618.8 MHz.
     - serious
     - The bandwidth is also judged on a netlist that counts that
       capacitance once. The setting stays on the pending list as a tool
       item.
     - row ``postamp_bandwidth_gate`` at every corner
   * - 17
     - OUTP and OUTN carried no wire load at the top level or in any
       post-amplifier bench. With 20 fF on each, the bandwidth at ss_cold fell
       to 593.5 MHz.
     - serious
     - 20 fF of wiring on OUTP and OUTN at the top level and in every bench
       that loads the post-amplifier with its next stage
     - ``postamp_ac``, ``postamp_tran``, ``postamp_noise``, ``sweep`` and
       the model's characterisation
   * - 18
     - ``bias_start`` passed with the start-up device removed, because on a
       10 us ramp the core leaves its zero state by leakage. It read the
       87.5 uA reference against a floor of 40 uA, where the row fails an
       end value under 100 uA.
     - serious
     - The bench holds the core in its zero state with VDD up and releases
       it, steps the supply in 100 ns and ramps it over 10 us, and reads a
       current above 100 uA. A planted fault removes the start-up device.
     - row ``bias_startup``, fault ``bias_no_startup``
   * - 19
     - The logic bench accepted a comparator sample anywhere in the two
       periods before a tick and watched DONE for two steps. A third
       synchroniser stage, a decision from the first stage, a synchroniser
       on the falling edge and a DONE that fell three ticks after it rose
       all passed.
     - serious
     - Comparator edges 3 ns either side of each sampling instant, DONE and
       MISS followed for 2.4 us after they rise
     - row ``logic_bench``, each slip run once on a copy (design notes)
   * - 20
     - The flow synthesised its own 34-cell netlist, while the reset test and
       the transistor benches took the 33-cell netlist of the synthesis
       script.
     - minor
     - The flow takes the simulated netlist, and the reset test also runs on
       the routed netlist.
     - rows ``flow_routing``, ``flow_setup``, ``flow_hold``,
       ``logic_reset`` and ``logic_reset_routed``
   * - 21
     - The model's agreement was taken at 500 MHz, between the two points
       that the fit uses. At 1.8 GHz, where the stop decision turns, the
       model erred by 1.37 dB at tt.
     - minor
     - The agreement is the worst error at 300 MHz, 600 MHz and in the
       2 mVpp transient at 500 MHz, and the error at 1.8 GHz is held by a
       row of its own.
     - rows ``model_agreement`` and ``model_error_1g8``
   * - 22
     - The logic bench read a model card that a make target had written
       earlier, so a change of the post-amplifier never reached it.
     - minor
     - The logic bench fits its own card at tt in its own run.
     - row ``logic_bench``
   * - 23
     - The cell had no fill blocking, so the kit's filler would add metal up
       to 35% density around the chain.
     - minor
     - The kit's no-fill shapes over the signal devices, their wiring and
       the capacitors of every drawn cell, and a note to the integrator in
       the datasheet
     - the kit's full DRC deck with density on every drawn cell, recorded
       in the design notes
   * - 24
     - Ports were labelled on the pin purpose only, so the kit's own KLayout
       LVS found no port names.
     - minor
     - Every port labelled on the pin and the text purposes
     - the kit's KLayout LVS on every drawn cell, recorded in the design
       notes
   * - 25
     - The load resistor pairs were drawn D-A-B-D with one stripe a side,
       and the P-N couplings at the input gates (6.2 fF) and the first stage
       (4.0 fF) exceeded the 2 fF budget.
     - minor
     - Interdigitated loads beside their pairs, couplings held on the
       extracted netlist
     - rows ``postamp_wire_balance`` and ``postamp_pn_coupling``, extracted
       ``postamp_ac``

The reviewers also found these sound: the gain under mismatch on the merged
extracted netlist, the power figure, the reset test's unknown state, the
constraints of the flow, its hold slack of 0.12 ns, the model's equations and
per-corner fit, and the input pair and wiring balance of the layout.

6. Fourth Round: Every Block Drawn, Extraction Bounds and Modes
===============================================================

The plan was then changed for these findings and for work beyond the
specification: every analog block drawn, the extraction bounds of the
layout, and two modes (monitor and threshold select). A reviewer with no part
in the plan worked the changed plan by hand from the figures of the signed-off
design. Findings 26, 28 and 29 concern the modes and the budget they need,
which are planned and not yet built. Their rows are listed as not built in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Threshold codes that raised I_TH by 1.25 and 1.5 would put the 600 MHz
       trip near 326 and 392 mVpp, above the 369 mVpp that the post-amplifier
       gives there from the bench's 1.47 mVpp, so an IF at the band edge
       would end in MISS.
     - serious
     - The threshold select only lowers the threshold (1.0, 0.9, 0.8 and
       0.7), and code 00 is the specified one.
     - the trip and seeded-noise benches at code 11, once the modes are
       built
   * - 27
     - The bound with ``pre_layout=1`` keeps 0.77 of the nominal bandwidth,
       so 600 MHz on it needs about 775 MHz nominal, and current cannot buy
       that within the power limit. The bound also counts the poly-to-Metal1
       part twice.
     - serious
     - The bandwidth is judged with the gate-to-contact capacitance counted
       once, and bought with capacitance: shared diffusion, compact pairs,
       short drain wires.
     - row ``postamp_bandwidth_gate``
   * - 28
     - The monitor timing table gave DONE falling 1000 ns after the first
       low sample, where four samples in a row span 750 ns.
     - serious
     - DONE falls at the tick of the fourth low sample, and rises exactly
       (8 - j) x 250 ns later for in-band code j.
     - ``logic_bench`` with the monitor sequences, once the modes are built
   * - 29
     - The monitor logic, the added start-up cases, threshold codes and
       drawn cells take CI past 180 CPU-minutes.
     - serious
     - Every addition counted, 10% of the budget kept in reserve, savings
       first, and the mode runs in CI at tt only
     - CI CPU-minutes in the README
   * - 30
     - A circuit fault that patches only the schematic of a drawn block never
       reaches its bench, which simulates the unpatched extraction.
     - minor
     - A circuit fault in a drawn block patches the schematic, rebuilds the
       layout from it and extracts it again.
     - fault ``postamp_output_tail`` (its build step draws and extracts the
       patched cell); ``buffer_miller_cap`` and ``bias_no_startup`` patch
       schematics of blocks that are not drawn yet
