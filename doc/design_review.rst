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

2. Cases Without a Fault
========================

The reviewers also worked the cases below and found them sound: DONE for an
in-band code 4 at 969 to 1032 ns, a reset in mid-sweep or after DONE, buffer
settling at ss_hot, the ladder range at ss_cold, the replica threshold over
temperature, and the envelope ripple within each step.
