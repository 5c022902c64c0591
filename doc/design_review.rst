Design review
=============

The architecture plan was reviewed before any design work by reading and hand arithmetic, with one reviewer for
ordinary operation, one for limits and mode changes and one for budgets. Each finding below names its failing
case, the fix that went into the plan, and the test or run that covers it now. Figures are from the schematic
(transistors with estimated wire loads; nothing is laid out yet). "Full run" is the first whole ``signoff run
signoff/emetrim.toml``, made on the sources of commit be443b0. The limiter, modulator, integrator_loop,
tap_load and chain benches are unchanged since, so CI repeats those figures. The calibration and trim benches
were then changed to start from a supply ramp, and their figures here come from ``signoff sim`` runs of the
changed benches at every corner, which CI also repeats.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-1
     - The selected arm clips the crest of a 250 mV tone at slow (series gate at 1.08 V, RFIN at 0.30 V).
     - blocker
     - Series gates fed through 30 kOhm rppd so they follow the tone; RF DC lowered to 0.20 V.
     - ``limiter`` bench, ``switch_vov_min`` (least Vgs - Vth of the selected arm over a 250 mV cycle), full
       run: 0.31 V at slow -40 C, 0.40 V at slow 125 C, 0.48 and 0.59 V at tt, 0.66 and 0.76 V at fast; at
       least 0.15 V everywhere. ``read_error`` at slow is 7.39 dB, for reasons in the limiter and the
       tone-off state (DR-3, DR-6), not in the switch.
   * - DR-2
     - The mixer switches have no gate-drive window with a CML swing.
     - blocker
     - Rail-to-rail LO from CMOS inverters after the third CML stage; mixer RF port at 0.20 V with k = 0.65.
     - ``limiter`` bench, crest and trough margins of the four ring switches at 250 mV, full run. Trough
       margins are positive at every corner (worst 0.06 V at fast 125 C). The crest margin is met at tt and
       fast but not at slow: -0.20 V at -40 C and -0.08 V at 125 C, because the LO reaches only 0.94 V there
       and the switch threshold at the crest is 0.65 to 0.68 V. Open.
   * - DR-3
     - The limiter's delay is about twice the plan's, too much for one lag section.
     - major
     - Delay measured first, LO polarity chosen for the smaller correction, RF+ network sized for it.
     - ``limiter`` bench, full run: gain at 2.4 GHz 26.8 dB at slow -40 C (21.4 to 27.5 dB over all runs),
       delay 418 to 468 ps, phi from -38.5 degrees (slow -40 C) to +36.0 degrees (fast -40 C). The phi
       window of 25 degrees is missed at slow and fast. Conversion gain at 100 mV (``calibration``):
       0.425 V/V at tt, 0.501 V/V at slow and 0.349 V/V at fast.
   * - DR-4
     - A separate sampling capacitor loads the filter and reads the input 4 to 13 % low.
     - major
     - One capacitor samples the input and then takes the reference, so the mean input current is zero.
     - ``modulator`` bench, DC input through the filter's R and C (``lpf``), full run: 0.02 counts at tt for
       -0.16 and -0.05 V, 0.05 counts at fast for +0.16 V. Some runs stop in ngspice and two slow runs miss
       (see ``signoff/pending``).
   * - DR-5
     - The quantisation budget left out the calibration readings.
     - major
     - Each calibration point sums 8 windows of 4096 cycles.
     - Open: it belongs to the Python model, which is not built yet.
   * - DR-6
     - A five-reading binary search truncates, and the offset was not budgeted.
     - major
     - A sixth reading on the other side of mid-scale, nearer code kept; DNL at most 0.5 LSB; large OTA input
       devices.
     - ``trim`` bench: codes 15 and 16, then the predicted code and both neighbours, with the chosen code
       and both neighbours' residuals printed for every sample. It works on the chain's power-up from a
       supply ramp. Of 30 samples, 13 searched (4 at tt, 6 at slow, 3 at fast). With the tone off the LO drivers sit at their trip point, so the mixer's DC
       path, the trim step (0.05 to 0.46 mV at tt, 1.3 to 6.2 mV at slow, 0.004 to 0.09 mV at fast) and the offset all hang on the
       drivers' bias, which settles for microseconds after power-up; most samples read a falling step from
       code 15 to 16 and stop. Residuals where the search finished: 0.02 to 18.5 LSB. Open, and the tone-off
       state of the LO is the first thing to fix.
   * - DR-7
     - The whole-circuit rows could not fail with the tone absent.
     - major
     - The ``chain`` bench powers up with the tone off, then applies it and prints the conversion gain; row
       ``chain_gain``.
     - ``make swap-check`` (TAP and TEST swapped in a copy of ``spice/emetrim.spice``) at tt, 120 mV:
       conversion gain 0.0070 V/V, so ``chain_gain`` (at least 0.15 V/V) fails as it must. The same bench on
       the product reads 0.414 V/V at tt (full run).
   * - DR-8
     - The CI budget did not close.
     - major
     - Every bench counted as transistors times points; runs shortened; CPU time of each bench recorded.
     - Full run, each run's time from its log's timestamps, one thread a run with every core busy. At tt:
       calibration 23.2 min, chain 22.4 min (120 mV) and 26.2 min (250 mV), trim 29.6 min for 10 samples,
       modulator 11.4 min for 4 inputs, limiter 0.3 min, integrator_loop 0.1 min, tap_load under 0.1 min.
       All corners: 236.6 CPU-minutes against the plan's 240, and 44.5 minutes on 8 cores. Runs that
       stopped early in ngspice count only up to the stop, and after that run the calibration gained a 0.5 us
       warm-up and the trim search a finer step, so a run in which every bench finishes will pass 240
       CPU-minutes; the plan's budget is open.
   * - DR-9
     - Switching arms disturbs RFIN's DC.
     - minor
     - Shunts return to a bypassed 0.20 V node; RFIN's bias divider settles in about 110 ns.
     - ``calibration`` bench, RFIN's DC over the first clock cycle of each tap tone after SEL moves: 197.9, 199.1 and 199.5 mV at tt, 199.2, 199.8 and 200.8 mV at fast, and 189.5, 193.6 and 199.1 mV at slow,
       where RFIN is still recovering from the SEL change (about 13 mV of channel charge, with a time
       constant that is longer when cold).
