Design review
=============

The architecture plan was reviewed before any design work by reading and hand arithmetic, with one reviewer for
ordinary operation, one for limits and mode changes and one for budgets. Each finding below names its failing
case, the fix that went into the plan, and the test or run that covers it. The first table keeps the figures
of the first cut, from its first whole ``signoff run signoff/emetrim.toml`` (commit be443b0) and the
``signoff sim`` runs that followed it. The first cut was then reviewed as built, and the revised plan once
more; those findings and the two cases of a second review of the plan follow in their own tables, with
figures from this revision. Every figure is from the schematic (transistors with estimated wire loads)
unless it says extracted.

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
     - ``tests/test_calibration.py`` works the calibration at 50 mV and Gconv 0.3 over every sign order of
       the count errors: 0.371 dB with 2 counts on single-window R, R1 and R2, 0.072 dB with one count on R
       and on each 8-window sum, 0.145 dB with two. The budget's own line, 1 + 2.16/8 counts, comes to
       0.088 dB against the 0.08 dB given; the model's tests keep that as a listed miss. The bit-level
       modulator of the model holds each 8-window sum within one count (``tests/test_modulator.py``).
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
       state of the LO is the first thing to fix. The production sequence (``model/production.py``) is
       tested in ``tests/test_production.py`` with DNL +0.3 LSB and the offset 0.1 and 0.9 of a step past
       codes 9, 15 and 19 on both sides, for both trim directions: the kept code is exact and its residual
       within 0.8 of a step plus a count. An offset of 9 mV either way ends at code 0 or 31 and fails the
       part. ``make production`` trims model parts at tt, slow and fast (four samples each, run of c8695a2)
       to residuals of 0 to 0.43 LSB.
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
       constant that is longer when cold). The revised calibration bench holds SEL fixed in each run, so
       no bench now changes SEL with the macro running; this case is open.

Review of the first cut
-----------------------

The first cut was read as built: its netlists, benches, waveforms and a clean-clone CI run. "CI run" below is
the clean-clone ``.ci/run`` of commit c9ba8f6 (empty HOME, CI=true); "block run" names a ``signoff sim`` of
one bench made while designing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - RV-1
     - RF bias settles for microseconds after power-up (RFIN 118 mV at 0.4 us, 199 mV at 2.6 us at tt), so
       every early window read a moving operating point.
     - blocker
     - Bias dividers of 10 kOhm a leg (5 kOhm Thevenin) in ``rf_switch`` and ``mixer``; the filter's
       capacitance moved across its outputs (2 x 2.5 pF) with 1 pF a side to ground, so the common mode has
       little to charge; a defined tone-off LO (RV-6), without which the ring is off at slow and the IF nodes
       float.
     - ``calibration`` prints RFIN and the IF common mode 0.6 us after the supply is up and at each window
       (cal run at slow: RFIN 1.4 to 1.5 mV and the IF common mode 1.6 to 1.9 mV below their window values at 0.6 us, and 6.5 mV for the 50 mV tap tone, so the 1 mV target is missed; at tt RFIN is 1.06 to 1.09 mV and the IF common mode 1.18 to 1.23 mV below, at fast 0.72 to 0.75 and 0.81 to 0.83 mV). The chain and trim benches print both at every window (CI run: RFIN 198.6 to 200.4 mV at every window; IF common mode 197.8 to 200.5 mV, but 192.6 to 193.9 mV with the tone on at slow, where the LO does not switch the ring). Private settling decks with the LO forced to the rails read RFIN within 0.85 mV at 0.6 us
       at slow before the limiter had its static state; at tt the integrator's start-up draws common-mode
       charge for about 0.3 us and left RFIN 2.1 mV low at 0.6 us. With the npn13G2 limiter and the drawn
       core's wire loads (calibration runs of 0f3414d), RFIN is 1.2 to 1.4 mV (tt), 1.6 to 2.1 mV (slow) and
       0.8 to 1.3 mV (fast) below its window value 0.6 us after the supply, and the IF common mode 1.3 to
       1.4, 1.9 to 2.8 and 0.9 mV. The 1 mV target is still missed at tt and slow; every window opens 1.3 us
       later. The 4-cycle shift moves a reading by at most 7.8 uV (tt), 11.7 uV (slow) and 1.7 uV (fast).
   * - RV-2
     - The modulator limit-cycles at slow (integrator +-0.4 V, DOUT in runs of nine).
     - blocker
     - The cause was the CMFB: its pMOS-only switches could not pass the 0.4 to 0.54 V common mode at ss and
       -40 C, so the output common mode sat at 0.37 V, where the comparator's nMOS pair hardly conducted.
       Transmission-gate CMFB switches (common mode now 0.542 V at slow) and an 8 um comparator pair.
     - ``modulator`` (CI run: worst 0.073 counts at tt, 0.150 at slow, 1.11 at fast; the run at fast and 0.16 V stopped in ngspice at 5.0 us). Comparator decision at 1 mV: 1.69 ns at slow, 0.57 ns at tt,
       0.36 ns at fast (block runs). A zero input alternates at slow; at tt it settles to alternation after
       about 35 cycles; at fast it does not (decisions are cleared about 0.26 ns after they are made), which
       is open. Kickback peaks at 1.1 to 3.2 mV against 1 mV and falls to 0.24 to 1.44 mV 6 ns after the
       decision; open. The half-step check (0.25 ns against 0.5 ns at slow and 0.16 V) stopped in ngspice
       after 105 cycles, where the two counts differed by 0.005; the full 256-cycle check is open.
   * - RV-3
     - The LO reaches only 0.10 to 0.88 V at slow.
     - major
     - New LO drivers: two inverters a side, the first with its nMOS and pMOS gates coupled separately and
       biased 104 mV above and 151 mV below a replica trip point.
     - ``limiter`` (block runs at every corner and temperature): LO high within 0.02 V of VDD or above it,
       LO low at most 0.047 V, at both tone levels; at slow -40 C 1.146 V and -0.047 V at 50 mV.
   * - RV-4
     - Two-cycle windows of a filter output that carries the modulator's +-2.5 mV ripple.
     - major
     - One run per tone from power-up, the tone held 1.3 us (12 filter time constants at slow), read over
       16 to 20 whole cycles chosen so that the integrator ends near its start, with both charge terms
       (integrator and the filter's own capacitance) fitted over all tones' windows and added back.
     - Known-answer tests in ``tests/test_reading.py`` and ``tests/test_calibration.py``. cal run: the
       reading repeated four cycles later moves by at most 2.1 uV at tt and 6.7 uV at fast, and 189 uV at slow, where the macro does not detect (RV-5).
   * - RV-5
     - The limiter runs out of gain hot (limiting loss 3.4 to 4.0 dB at 125 C).
     - major
     - A new limiter with cross-coupled pairs and AC coupling after every stage. Three recorded attempts:
       (1) the plan's rule as written, DC cross pairs with gm R of 0.66 to 0.70 at slow -40 C, 45 uA/um:
       loss 5.22 to 8.46 dB, gain 13.4 to 18.5 dB; (2) AC-coupled cross gates so the load may drop 0.55 V,
       48 to 60 uA/um, neutralisation in stages 2 and 3: 1.68 to 4.87 dB, 18.2 to 28.0 dB; (3) as 2 with
       cross-pair tails rising with temperature and resized by a loss search: 1.45 to 4.33 dB, 19.3 to
       29.2 dB, AM-PM 23 to 52 degrees, phi -38.8 to +39.6 degrees, 1.97 to 2.47 mA.
     - ``limiter`` (block runs and CI run). ``limiter_full`` is open with its best figure. Each stage's
       gain is set by about 26 fF on its output, so 35 dB is out of reach within 2.05 mA with these
       devices; the first cut's resistor-loaded stages had lower AM-PM (1.9 to 15.7 degrees) and read 50 mV
       0.30 dB low at tt, against 0.86 dB with the new stages.
   * - RV-6
     - With the tone off the LO drivers sit at their trip point, so the trim step hangs on their bias.
     - major
     - Opposite 2.5 uA offset currents into the two drivers' inputs put LOP at VDD and LON at VSS with the
       tone off; a tone detector switches them off while a tone is present. The trim DAC also never turned on
       in time: its PREF node took about 30 us to settle, so it was redesigned to settle in 0.4 us.
     - ``limiter``: tone-off LO within 0.035 V of its rail at every corner and temperature (block runs).
       ``trim`` on all 30 samples (CI run: 19 of 30 samples finish, with residuals of 0.04 to 0.57 LSB; 7 stop in ngspice at a comparator decision and 4 at fast read a falling step from code 15 to 16, because the comparator there clears some decisions).
   * - RV-7
     - The chain's tone-off reference was taken while RV-1 settled.
     - minor
     - The chain bench now runs the tone off first, with steps set by the clock, and reads it over the
       same cycles as the count.
     - ``chain`` prints RFIN and the IF common mode over both windows (CI run: RFIN 198.6 to 200.4 mV; IF common mode 197.8 to 200.5 mV, but 192.6 to 193.9 mV with the tone on at slow, where the LO does not switch the ring).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-10
     - A short window cannot resolve a 50 mV tone: the charge the sampling capacitor takes biases a window
       by about R Cint / T times the integrator's change.
     - blocker
     - As RV-4. The filter's own capacitance adds a second term of the same size (C times the output's
       change over the window), and the resistance is the filter's plus the ring's, so both terms are fitted
       (0.072 and 1.57 at tt against 0.063 from R Cint / T alone).
     - cal run: the 50 mV reading at slow moves by 189 uV when its window is shifted by four
       cycles, against 30 uV. Before the second term was added, a 100 mV reading moved by 323 uV at tt.
   * - DR-11
     - An imbalance ahead of the LO drivers' coupling caps never reaches them.
     - blocker
     - The static state is made at the drivers' own inputs, after the last coupling cap (RV-6).
     - As RV-6; the trim step at every corner (CI run: 0.39 to 0.60 mV at tt, 0.34 to 0.67 mV at slow, 0.35 to 1.07 mV at fast).
   * - DR-12
     - The OTA misses 55 degrees in the sampling phase.
     - major
     - Shorter cascodes on the fold node (NC 12/1 um, NS 60/1 um); ``integrator_loop`` runs both phases and
       each row takes the lower margin.
     - CI run and block runs: phase margin 65.9 to 71.8 degrees in phi1 and 76.5 to 83.7 in phi2, CM margin
       at least 79.2 degrees, at every corner and temperature. DC gain at 125 C is 55.5 to 59.0 dB, under the
       60 dB design target (no row holds it).
   * - DR-13
     - The block current caps added up to 2.70 mA.
     - major
     - Caps of 2.05 mA (limiter and drivers), 0.25 (OTA and CMFB), 0.03 (comparator), 0.05 (clock phases),
       0.05 (bias) and 0.02 mA (trim DAC).
     - ``supply_current`` at tt (CI run: 2.33 mA). Block figures: limiter and drivers 2.04 mA at tt and 27 C
       (1.97 and 2.16 mA at -40 and 125 C), OTA with CMFB and comparator 0.22 mA, comparator 1.9 uA, the
       modulator whole 0.30 mA, trim DAC about 4.5 uA. The chain bench does not print each block's current:
       ngspice's ``.probe`` reaches only ports of top-level instances, and the macro is one instance there.
   * - DR-14
     - The CPU budget was over its own aim.
     - major
     - One run per tone in parallel, tone-off runs with steps set by the clock, configurations run side by
       side.
     - The CI run took 67.8 minutes and 174 CPU-minutes with the calibration stopped at its 30-minute limit at every corner; the core's configuration alone took 21.9 minutes and 33 CPU-minutes. With the calibration's limit raised, a whole run adds about 200 CPU-minutes. The aim of 200 CPU-minutes and 12 minutes for the longest run is not met: the
       calibration's tone runs take 10 to 18 minutes each with the new limiter, and the extracted core's
       runs 10 to 13 minutes. With the npn13G2 limiter and the redrawn core, CI of fbba1dc took 83 minutes
       (5001 s) from start to verdict. The clean-clone ``.ci/run`` of a13d762, with the model bench (3 to 4
       CPU-minutes a corner), the decimator and its flow (about 3 CPU-minutes) and the model fault added,
       took 90.5 minutes and 642 CPU-minutes on 8 cores; the extracted core's corner runs took up to 85
       minutes each beside the macro's calibration, so their time-out is now 150 minutes. The aims are not
       met.
   * - DR-15
     - The calibration mixed sums of windows with single readings.
     - minor
     - The calibration points are means of their windows.
     - The calibration bench reads each point as a window mean. The production sequence and the model take
       each point as the mean of its 8 windows; ``tests/test_production.py`` checks it with a part whose
       windows alternate one count up and down, which must give G and O exactly. A copy of the sequence
       that sums the windows in place of their means fails five of those tests.
   * - DR-16
     - The IF common mode cannot settle in 200 ns through the filter.
     - minor
     - Target 0.6 us at slow; the filter's common mode sees 1 pF a side instead of 10 pF.
     - As RV-1.

Cases of a second review of the plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - The calibration bench's 0.6 us tones leave 0.35 % of each step, which can hide a read error.
     - major
     - Each tone has its own run from power-up and is held 1.3 us, 12 filter time constants at slow, before
       its window.
     - As RV-4 and DR-10.
   * - 2
     - The OTA's phase margin was checked only in the integrating phase.
     - major
     - ``integrator_loop`` in both phases, each row taking the lower margin; OTA cascodes shortened.
     - As DR-12.

Review of the npn13G2 limiter
-----------------------------

The limiter's three CML stages were changed from sg13_lv pairs to npn13G2 pairs, because the MOS chain's
delay spread the LO phase by about 90 degrees over the corners and its gain fell by 5 dB for 3 fF of wiring
a node. The change was reviewed from the specification and the plan alone, with the reviewer's own decks at
tt, slow, fast and the two hot crossings. The results column gives the limiter bench (``signoff sim
signoff/emetrim.toml limiter``, schematic, the design as merged) at tt, slow and fast, -40 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - HB-1
     - AM-PM over 2 degrees: 6.5 degrees at slow in the reviewer's deck, mostly from stage 1, whose
       base-collector junction is forward-biased by 0.55 V on a 250 mV tone.
     - major
     - Bases follow VBE through 40 kOhm, so stage 1 keeps out of saturation; loads of 1 kOhm.
     - AM-PM 0.54 / 1.50 (tt), 1.35 / 1.06 (slow), 2.24 / 3.00 degrees (fast) at -40 / 125 C. Over 2
       degrees at fast.
   * - HB-2
     - Three stages of the proposed sizes cannot reach 35 dB at 125 C (the product of I R / 2 VT is
       33.7 dB there); 25.2 to 32.8 dB measured with real loads.
     - major
     - PTAT tails for stages 1 and 2 from an npn Widlar cell and the VBE-tracking base bias, which frees
       headroom hot. A fourth stage was not taken, since the specification names three.
     - Gain 38.1 / 35.3 (tt), 34.6 / 31.8 (slow), 40.7 / 37.6 dB (fast). ``limiter_full`` -0.17 / -0.11,
       -0.02 / 0.51, -0.28 / -0.43 dB: met at five of six points, 0.51 dB at slow and 125 C.
   * - HB-3
     - The tail mirrors have about 0.15 V at slow and -40 C, so a simple mirror runs 20 % low there.
     - medium
     - None yet. The tails are long mirrors from the PTAT cell.
     - DC operating point at slow and -40 C: tail VDS 0.095 to 0.10 V, HBTs out of saturation (VBC at most
       +0.055 V). The gain figures above include the low tails.
   * - HB-4
     - The phase of the CML chain alone spreads 16.5 degrees over corners and crossings, and the CMOS
       drivers add more.
     - major
     - One split-gate inverter a line; a three-section RC lag in the mixer's RF+ path (k 0.52 to 0.63).
     - phi at 50 mV -27.2 / -24.7 (tt), -53.3 / -44.5 (slow), -14.0 / -13.4 degrees (fast): the spread is
       40 degrees against about 90 before, still over 25 degrees at slow. The inverter lags 57 degrees at
       slow and -40 C against 14 at fast and 125 C.
   * - HB-5
     - The rest state of the LO with one inverter a line: the 52 mV gate offsets left LOP at 0.43 to 0.72 V.
     - major
     - A footer under LOP's nMOS and a header over LON's pMOS, opened by the tone detector.
     - Tone-off LO at both rails at all six points and at the ff, 1.08 V, 125 C crossing. The LO's duty
       cost at 50 mV is 0.06 to 0.33 dB against the 0.05 dB budget, from the drivers' own skew.

Review of the results tables
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DOC-1
     - read_error, model_agreement and model_read_error called met, and the tap load given, from the
       schematic core rather than the extracted one.
     - major
     - Schematic figures labelled; failures on the extracted core stated.
     - Results tables and ``signoff/pending``.
