Design failures
===============

Each entry is a design that did not work when it was first simulated, why, and what replaced it.

RF switch, bias and trim DAC
----------------------------

Bias output stuck at zero
   The bias cell's input diode sat on a net named NBIAS instead of the IBIAS port, so no current reached
   the mirrors and every output read zero. The diode net now is the IBIAS port.

Bias NMOS turnaround off by up to 25 %
   A plain 1 um NMOS mirror copied 20 uA as 20 to 25 uA, because its drain sat at 0.4 to 0.85 V while
   the diode held 0.3 to 0.4 V. Lengthening it to 4 um still left 6 %. A split-length (self-cascode)
   mirror holds both drains alike and brought the error under 2.2 % at every corner.

Bias PMOS outputs short of headroom
   1u/4u PMOS outputs lost 6 % at slow and 125 C with only 0.28 V across them. Widening them to 2u
   brought them back within 2 %.

Trim DAC reference 19 to 37 % high
   The weak-inversion NMOS reference mirror had its diode at about 0.2 V while its copy had 0.7 V on the
   drain. A split-length mirror fixed it.

Trim DAC switch leakage
   nMOS steering switches with 1.1 V on the gate leaked about 0.3 nA a bit into the outputs at ff and
   125 C, which cost 0.31 LSB of DNL with 6 nA units. pMOS steering switches brought it to 0.07 LSB.

Trim DAC LSB four times too large
   Sized against a 2 kOhm stand-in for the DC return, the LSB came out at 2.1 mV with the real mixer,
   whose RF+ node then reached 0.20 V only through RFIN's 45 kOhm bias. The units were rescaled to
   6 nA, and the return path is now part of the mixer's phase network.

Tap load read low
   The first tap_load bench loaded RFIN with a 36 fF stand-in for the limiter and read about 103 fF,
   against 141 fF with the real core. The bench now loads RFIN with the detector core itself.

Limiter and mixer
-----------------

CML stages short of gain
   Stages of W = 8 um, L = 0.13 um with 1.8 kOhm loads gave only 5 to 7 dB each at 2.4 GHz, and at
   slow the tail node sat near 0 V. PMOS bleed current sources, cross-coupled negative-conductance pairs,
   AC coupling between stages and 25 % more current each gave under 1 dB. The first cut kept DC-coupled
   stages with wide tail units and a larger load on the AC-coupled third stage; it still misses the
   limiting row (see the datasheet).

LO driver too slow and too variable
   Three inverters after a self-biased 0.5/1 um inverter had a gain near one and 170 ps of delay at tt,
   because at slow the self-biased inverter sits in weak inversion, and the LO delay moved by about
   110 ps (95 degrees) across corners. One self-biased 2/4 um inverter a side with 2 um mixer switches
   and a 5 fF LO wire load brought the spread to about 60 degrees.

LO short of the rail
   A single inverter driving 4 um mixer switches reached only 0.92 V of 1.08 V at slow and -40 C. A
   4/8 um inverter restored the swing but loaded the third stage and cost 2 dB of gain, so the mixer
   switches were made lighter instead.

Lag network out of range
   Two RC lag sections with the slower drivers left phi between -45 and +58 degrees across corners. A
   single phase-advance section with the faster driver, and the LO polarity that needs 40 degrees of advance rather
   than 140 of lag, gave -23 to +36 degrees.

Delay measured on different edges
   The limiter bench first took delays from edge crossings, which counted different edges at different
   corners. It now compares fundamentals over four whole periods with an exact 1/80-period step.

Second limiter attempt
   Wide, low-density tail units (about 1 pF on each tail node) with cross-coupled pairs in every stage
   made the first stage drive one side only, and stage 3 latched at slow and -40 C: the 50 mV output came
   out larger than the 250 mV one, with 47 ps of AM-PM. The tails went back to 4/0.5 um units and the
   cross pairs became weak ones, and every trial now checks the symmetry of o3p/o3n and the LO swing.

Short tail mirrors
   L = 0.13 um tail units lost current at low tail voltage, which cut gain and limiting. They stay at
   L = 0.5 um.

LO stuck between the rails
   A 0.4/0.6 or 1/2 um self-biased first inverter in the LO driver left the LO between 0.37 and 0.71 V at
   slow and -40 C, with 17 to 24 ps of AM-PM. One 2/4 um inverter a side fixed it.

Diode clamps across the third stage
   Clamps with a larger load gave 0.07 dB of limiting loss at slow and -40 C, but at fast and 125 C they
   pushed stage 3 into triode (5 dB loss, 20 ps AM-PM). They were dropped.

Power-down header
   A PMOS header lowered the LO high level at slow and -40 C from 0.94 to 0.89 V. An NMOS footer, turned
   off by a sleep detector when IB is absent, keeps 0.937 V and takes the limiter to 0.26 uA at tt.

Phase networks
   RF+ picks up about 12 degrees more lag at fast than at slow, so a lag section does not compensate the
   LO delay and a phase-advance section widens the spread. With k = 0.55 the conversion gain at slow fell to 0.280.
   A plain 0.5k/1.2k divider (k = 0.65) replaced them.

Small-signal gain as the target
   A search on gain reached 26.9 dB at fast and 125 C, but the limiting loss stayed at 3.9 dB, because the
   third stage needs about 0.28 V at its input to switch fully. Limiting, not gain, is now what each trial
   is judged by.

Limiter redesign: gain is set by node capacitance
   The second design follows the plan's load rule (cross-coupled pairs, devices at 38 to 60 uA/um with
   L = 0.13 um, AC coupling after every stage). Each stage still gives only about 3.3 times at 2.4 GHz,
   because stage 2's output carries about 26 fF (11 fF from the next stage through its coupling cap, 7 fF
   from the cross pair, 2 fF of wire, the rest its own drains), and more current or a stronger cross pair
   adds capacitance in proportion. Three stages reach 19.3 to 29.2 dB, and the hot corners lose 5 to 7 dB
   as gm/I falls. Three recorded attempts (doc/design_review.rst, RV-5) left the limiting loss at 1.45 to
   4.33 dB.

DC cross pairs limit the load drop
   With their gates at the output common mode, the cross pairs need their Vgs there, which caps the load
   drop near 0.33 V at slow and -40 C. AC-coupling the cross gates and biasing them from vb removed the
   limit and allowed 0.55 V drops.

AM-PM from compressing stages
   Stages whose load changes as they compress (cross pairs, Miller capacitance) move the LO phase with
   the tone level: 13 degrees at stage 1's output at tt already, 23 to 52 degrees at the LO. Neutralising
   caps add 1.5 dB of gain but make it worse. The first cut's resistor-loaded stages moved it by 1.9 to
   15.7 degrees, and read 50 mV 0.30 dB low after calibration at tt in the new calibration bench, against
   0.86 dB with the new stages.

Replica-biased drivers stall at slow
   At ss, -40 C and 1.08 V inverter drivers biased at a replica trip point did not switch below about
   0.3 V of drive, and a 10 to 20 mV rest offset cost 5 to 15 % of duty cycle. The first inverter now has
   its nMOS and pMOS gates coupled separately and biased 104 mV above and 151 mV below the trip point, and
   the rest offset is switched off by a tone detector while a tone is present.

More inverters spread the phase
   Three or four inverters a side spread phi by 135 to 165 degrees across corners; two give 79.

Tone detector versions
   Source followers had no headroom at slow, strong-inversion pairs did not rectify at fast, nanoamp
   currents leaked at fast and 125 C, and an undetected rest offset took about 7 ns to settle through a
   41 kOhm bias resistor. The detector is a weak-inversion pair on the third stage's output against a 1.5
   times replica current, and the driver bias resistors are 21 kOhm.

Footer in the first driver inverter
   It slowed the inverter at slow and -40 C; only the replica keeps one.

Floating mirror gates in power-down
   With IB off, the pMOS mirror gates floated and leaked 20 uA at fast and 125 C. Sleep-controlled
   pull-ups hold them at VDD (10.5 uA of transistor leakage remains there, 0.07 uA at tt).

Modulator
---------

OTA gain
   Plain folding sinks gave 49 to 54 dB, because their output conductance stays at 20 to 35 uS with
   0.25 V across them even at L = 4 to 12 um. Cascoded sinks biased from IB through rppd gave 57 to 67 dB.

Cascode bias drift
   Cascode bias from fixed diodes or triode MOS let the folding node move from 0.21 to 0.41 V across
   corners. Resistor-referenced stacks hold it at 0.30 to 0.36 V.

Comparator stuck half-way
   A 1 um input pair with a 1 um pMOS latch hung with both outputs near 0.6 V at 0.6 V input common mode,
   which gave a metastable decision and a threshold near +90 mV. A 2 um pair, a 0.5 um pMOS latch and a
   4 um tail fixed it.

Latch hysteresis
   A NAND SR latch loaded the StrongARM outputs differently after each decision. NOR latching behind
   inverter buffers fixed it.

Non-overlap delay
   dlygate4sd3 gives only 0.34 ns a gate at fast, and an rppd RC delay stalled the solver on switching
   edges. An inverter into 0.25 pF MIM now sets the delay.

Operating point at slow
   The operating point failed at slow because the switched-capacitor nodes float and the phase latch has
   two states. Every bench that starts the modulator from an operating point now sets the summing,
   integrator and CMFB nodes with .ic and starts the latch in phi2 with nodesets.

Solver aborts
   Some modulator bench runs stopped with 'timestep too small' at a P1 rising edge, reported at the IB
   node, which an ideal current source fed directly. OTA decoupling, small wire loads in the comparator and
   gmin = 1e-10 cured some; feeding IB through the bias block, as in the macro, cured the run that
   failed first (slow, -0.16 V).

Loop-gain bench
   1e6 H loop breakers resonated near 250 Hz and gave a false CM crossing; 1e12 H fixed it. The unwrapped
   phase read -280 degrees, so the bench uses the wrapped phase.

CMFB switches could not pass the common mode at slow
   The limit cycle at slow (integrator +-0.4 V, DOUT in runs of nine) came from the CMFB, not only from
   the comparator. Its pMOS-only switches cannot pass a node near 0.4 to 0.54 V at ss and -40 C, where
   |Vth| is about 0.55 V with the body at VDD, so the refresh capacitor never refreshed, its plates
   floated up to 0.8 V, and the integrator's output common mode sat at 0.37 to 0.39 V instead of VDD/2.
   Every CMFB switch is now a transmission gate, and the output common mode reads 0.542 V at slow.

Comparator pair at the slow common mode
   The 2 um nMOS pair did not decide at a 0.45 V input common mode at slow. An 8 um pair and tail resolve
   1 mV in 1.7 ns there.

Phase margin in the sampling phase
   With Cs off the summing node, the OTA had 42 to 53 degrees in phi1. The fold node's cascodes were too
   slow: NC1/NC2 went from 24/2 um to 12/1 um and NS1/NS2 from 120/2 um to 60/1 um, with their bias
   replicas, for at least 65.9 degrees in both phases. A two-device sink stack cost about 10 dB of gain and
   was reverted. The DC gain at 125 C is 55.5 to 59.0 dB.

8 ns steps across the P2E edge
   A step of about 1 ns across the P2E edge sometimes left the comparator's latch in its other state, so
   the integrator took the wrong reference: 4.85 counts at slow and 0.16 V. The modulator bench now steps
   at most 0.5 ns.

Solver stops at the decisions
   'Timestep too small' stops still come 1 to 4 ns after a clock edge, at the comparator's decisions. None
   of abstol 1e-10, vntol 1e-5, reltol 1e-4 or 3e-4, trtol 7, trap, KLU, pivrel, itl4 of 60 or 100, rshunt,
   the default gmin, or a 2 ns or 0.5 ns maximum step removed them; reltol 1e-4 stopped sooner.

Kickback neutralisation
   Cross-coupled 4 um dummy devices cut the kick at slow from 2.1 to 0.07 mV, but two of four tt runs
   then stopped in the solver; 1.3 um MIM neutralising caps stopped the run at 15 ns. Both were removed,
   and the kick stays at up to 3.2 mV peak, 0.24 to 1.44 mV 6 ns after the decision.

Compensation fault with the new OTA
   With the new cascodes, deleting the compensation capacitors still leaves 57 to 63 degrees, so that
   slip no longer fails the margin row. The planted fault now wires them to the fold nodes instead of the
   outputs, which gives 43.5 to 48.4 degrees.

Whole circuit
-------------

Chain bench too slow
   The first chain bench held 20 ps steps for 4.4 us and did not finish in 30 minutes, at about 12 ms a
   time point for 270 transistors. The tone-off and settling phases were shortened and the step raised to a
   tenth of the RF period (41.67 ps), which reads the mixer's output about 4.5 % low against 10 ps steps.
   That shift is a gain, which the count and the calibration take out.

Differential measures
   A .meas of v(a,b), or of par('...'), found no vector once .save limited the saved nodes. The filtered
   output is now one B-source node in the bench, saved and measured directly.

Measures on parameters
   .meas ... param= lines that only copied a parameter printed 'failed' in ngspice's first pass, and
   signoff voided the run. The benches now pass parameters to the control block with .csparam and measure
   there.

Trim search settling
   With the tone off the LO drivers sit near their trip point, and the run from the operating point
   drifts for about 25 clock cycles before the modulator's effective input settles to 0.01 mV. A code change
   settles with the filter and the RFIN return (about 110 ns). The search now waits 26 cycles in each run
   and 10 after each code change, and counts 8 cycles.

Modulator stuck after an operating-point start
   At slow, the calibration and trim benches started the macro from its operating point, with the
   modulator's floating nodes set by .ic. The loop then stuck with DOUT high and the integrator outputs at
   0.45 and 0.30 V, and the sampling network pumped the filter to about 140 mV, so every trim sample read an
   input beyond full scale and the calibration's reading fell as the tone rose. The chain bench, which ramps
   the supply from zero, ran normally at slow. Both benches now ramp the supply, bias current and reference
   in 200 ns and start the clock at 250 ns.

Trim search stopped by the solver
   With 2 ns steps, the trim search at slow stopped with 'timestep too small' 3.4 ns after a clock edge,
   where the comparator decides and the sampling switches close. More Newton iterations a point
   (itl4 = 100, which the deck keeps) did not help alone; steps of at most 0.5 ns let the same run finish.

Bias settling and the calibration measurement
---------------------------------------------

RF bias settling for microseconds
   RFIN took its 0.20 V through a 45 kOhm divider, and the mixer's RF- node through 20 kOhm that also had
   to charge both 10 pF filter capacitors through the ring. After a 200 ns supply ramp RFIN read 123 mV at
   0.4 us and 177 mV at 1 us at tt, and the IF common mode lagged it. The dividers are now 10 kOhm a leg
   (5 kOhm Thevenin, 10 uA each from the reference), and the filter's capacitance sits across the outputs
   (2 x 2.5 pF) with 1 pF a side to ground, so the common mode has little to charge. With a static LO the
   RF nodes then settle within 1 mV by 0.6 us at slow.

IF common mode stalled with the tone off at slow
   With the LO drivers at their trip point (0.54 V at ss, -40 C and 1.08 V) the ring switches were
   nearly off, so the IF nodes floated: the IF common mode read 60 mV at 0.4 us and was still at 103 mV
   after 3 us. A defined tone-off LO, one line at each rail, turns two switches fully on and fixes it.

Integrator start-up pulls the RF bias at tt
   The OTA's summing nodes come out of the supply ramp near 0.41 V, and until they have returned to
   0.20 V (about 0.3 us) each sampling cycle draws common-mode charge from the filter. With only 1 pF a
   side of common-mode capacitance this moved RFIN by about 2 mV at 0.6 us at tt. Every measuring window
   opens after it has settled, and each bench prints RFIN and the IF common mode there.

Calibration read from two-cycle windows
   The first calibration bench averaged the filter output over the last two clock cycles of each 0.5 us
   tone. The shared sampling capacitor kicks the filter by about 2.5 mV each cycle, depending on DOUT, so
   such a window scattered by about 1 mV, and the tones had not settled. Each tone now has its own run
   from power-up, is held for 12 filter time constants at slow, and is read over 16 to 20 whole cycles
   chosen so that the integrator ends near where it started, with the remaining charge term
   ``R Cint / T * dVint / N`` added back.

Shifted window outside the run
   The first version of the window search also read a shifted copy of each window inside the search, so
   the bench's own shifted repeat asked for a window four cycles past the end of the run and stopped. The
   search now reads one window, and the bench calls it twice.

RFIN read as an instant value
   The calibration bench first printed RFIN at the window's first instant, which with a tone on is a
   point on the 2.4 GHz wave (213 mV for a 120 mV tone). It now prints the mean over the window's first
   and last clock cycle, each of which holds 150 RF periods.

Trim DAC too slow to turn on
   The DAC's pMOS units (1/20 um, 7 nA) and its 36-unit reference diode put about 25 pF of gate on PREF,
   which a 0.25 uA reference had to pull down from VDD: PREF read 1.107 V 2 us after power-up and reached
   its 0.841 V only after about 30 us. Every trim run of the first cut therefore saw almost no DAC current,
   which is why its trim step ranged from 0.004 to 6.2 mV and changed sign. The units are now 1/5 um at
   27 nA (the DC loop through the filter, the ring and RS is about 18 kOhm now that the LO has a defined
   tone-off state), the reference diode is a short 44/2 um device at 2.25 uA, and the bias block feeds the
   DAC 4 uA, so PREF settles within 1 mV in 0.4 us at every corner. The trim step at tt reads 0.53 to
   0.61 mV.

Charge term from R Cint / T alone
   The first corrected estimator added back ``R Cint / T`` times the integrator's change per cycle, as the
   plan's arithmetic gives it. Read at 4 cycles' shift, a 100 mV tone still moved by 323 uV at tt. The
   window's mean also leaves out the charge that the filter's own capacitance gains when the output ends
   the window at another point of its DOUT-dependent ripple (C times the output's change), which is as
   large as the sampling capacitor's share, and the resistance is the filter's plus the ring's. A fit over
   25 windows of every tone gave terms of 0.072 and 1.57 (against 0.063 from R Cint / T), with a residual
   of 1.1 uV, and the shifted repeat then moved by at most 4 uV at tt. The bench now fits both terms over
   all of its tones at each corner and refuses a fit whose integrator term is not within a factor of two
   of R Cint / T.

Layout of the detector core
---------------------------

Extracted core has no gain
   The drawn core passes DRC and LVS, but simulated after extraction it reads 0.001 to 0.006 V/V. The
   limiter's schematic carries 1 to 5 fF of estimated wire on each RF node, while the drawn columns put
   44 to 48 fF on o1p/o1n, 52 to 56 fF on o2p/o2n, 123 to 130 fF on o3p/o3n, 60 to 69 fF on the coupled
   gates and 30 to 38 fF on LOP/LON. Stage 1's swing falls from 0.28 to 0.04 V, the tone detector reads
   no tone and parks the LO. With the limiter's extracted wiring scaled to 0.15 times (6 to 20 fF a node)
   the LO swings rail to rail again, and the schematic still works with five times its wire loads but not
   with ten. The limiter needs both a design for 15 to 20 fF on its stage outputs and about 30 fF on the
   LO, and a compact row layout of its RF path; until then the macro's benches simulate the schematic.

npn13G2 pair pitch
   Two kit npn13G2 cells 7.0 um apart failed pSD.b (0.30 um against 0.31), because the cell's own pSD is
   6.7 um wide. The cells now abut at 6.7 um, where the pSD merges. A load resistor 0.23 um from an npn's
   pSD failed the same rule and moved 0.75 um out.

Two cells of one name
   A row pMOS and the bias column's mirror were both named ``lim_mpb``, so ``findlabel`` returned both
   cells' labels, branches ran 37 um off the row and VDD shorted to VSS. Row devices now have their own
   prefix.

Integer division on a MIM size
   ``w / 2`` gave 2 for a 5 um capacitor, so its bottom-plate via stack landed inside the plate and left a
   Metal5 notch. Sizes are divided by 2.0.

Narrow rest-state device
   A 0.5 um nMOS had its drain routed across its own source via, and LVS merged two nets. The cell is
   mirrored so that its drain via faces the drain side.

Tone detector inputs over the rails
   Routed across the supply rails, the detector's inputs read 52 and 66 fF. Standing the tone column beside
   the driver channel, inputs first, brought them to 18 and 13 fF.

First HBT core with one RF+ section
   On the first npn13G2 limiter, whose mixer kept its one-section RF+ network, the extracted core read
   -0.133 / 0.060 / 0.170 V/V at slow, tt and fast. Its schematic read -0.145 at slow too, so the LO phase
   was the cause, not the drawing; the three-section ladder fixed it.

Capacitor generator limit
   Magic's MIM generator draws at most 30 um a side, so the 36 um switch capacitors are two 25.45 um units
   and the 41 um filter capacitors two 29 um units each.

Metal5 over a MIM
   Metal5 painted over the MIM area in the parent cell made Magic lose the capacitor (the mixer bypass
   disappeared from the extraction). Straps now start between the MIM edge and the plate edge.

Vias on rppd terminals
   Magic's rppd cell already has via1 and metal2 on its terminals, and an extra via1 broke V1.b. The wires
   now land on the existing metal2.

Split gates and gate contacts
   Fingers with separate gates failed M1.d at their gate contacts, and with bottom contacts only the
   generator's ring broke pSD.j. These devices have no generator ring, a tap ring of their own and gate
   contacts lengthened outward. On single-finger devices and on the 0.3/4 um pMOS with its dogbone
   contacts, a via on the gate contact broke metal1 spacing or shorted gate to source when the notch was
   filled; a flat via on an outward pad fixed both.

Two routing shorts
   The VMID via stack sat at the height of the VSS metal4 line, and a guard-ring tap crossed the RF-
   divider join, which shorted rfm to VSS. Both were moved.

Script pitfalls
   A Tcl procedure named join replaced Tcl's own and broke Magic's scripts, and select cell does not set
   the box (select bbox does), which sent resistor wires to the wrong heights and merged nets into the
   supplies.

Whole macro does not detect at slow
   In the calibration and chain benches at slow, which ramp the supply and start the tone 2 ns after the
   ramp, 100 mV through the test arm reads 4.5 mV below the tone-off level and 120 mV at the tap gives
   0.0082 V/V, while the IF common mode moves by about 7 mV with the tone. The limiter bench at slow,
   which starts from an operating point, limits and swings the LO rail to rail. So the new limiter's LO
   does not come up properly from a supply ramp at ss, -40 C and 1.08 V (the split-gate bias, the
   tone detector and the rest-state currents all settle through 21 kOhm); it is not traced yet. The first
   cut's limiter read 0.238 V/V there.

The macro does not detect at slow although its LO switches
----------------------------------------------------------

A private whole-macro run at slow from the supply ramp (100 mV at the test port) showed the LO switching from
rail to rail (-0.06 to 1.16 V). The failure is the LO's phase, not its level: the limiter and drivers delay
the LO by 523 ps in the limiter bench and 545 ps in the macro, so phi is about -63 degrees in the bench and
about -82 degrees in the macro, where cos(phi) leaves almost nothing. The tone-on IF offset (about -10 mV
with the 50 mV tap tone) then sets the sign of the reading. At 100 mV phi is -7.6 / -62.6 / +29.3 degrees at
tt, slow and fast (-40 C), so the spread over corners, about 90 degrees, comes from the MOS chain's delay of
more than one RF period. Not fixed. Re-centring the RF+ network alone costs k, and a three-stage npn13G2
chain simulated for comparison moved its phase by only 5 degrees over the same corners.

npn13G2 limiter
---------------

HBT stages with two inverters a side
   Three npn13G2 stages (200, 200 and 300 uA from IB, 1.49 / 1.49 / 1.2 kOhm loads, bases at VDD - 40 mV
   through 10 kOhm) lagged about 92 degrees at every corner, so the two CMOS inverters behind them carried
   the whole 110 ps of spread. Gain was 23.1 to 35.7 dB, the loss up to 1.29 dB and the LO low only 0.44 V
   at slow and -40 C. One split-gate inverter a line, 40 kOhm base resistors and the coupling caps moved to
   the bases replaced them.

Constant tails and a fixed base bias
   The gain of a bipolar stage goes as its load drop over VT, so it fell about 7 dB from -40 to 125 C.
   Raising the drop to 0.29 V forward-biased the base-collector junction by 0.77 V on a 250 mV tone, and
   the 250 mV fundamental fell below the 50 mV one. Stages 1 and 2 now take PTAT tails from an npn Widlar
   cell, and the bases follow VBE, which frees headroom hot.

One inverter with the old RF+ network
   phi ran from -94 to -49 degrees and the core read -0.145 V/V at slow. The inverter lags 57 degrees at
   slow and -40 C against 14 at fast and 125 C, because the third stage swings only about 0.16 V each way
   at 1.08 V before its base-collector junction conducts. A three-section RC lag in the RF+ path took back
   part of it. Three sections reach about 97 degrees only at k = 0.33 to 0.43, so k of at least 0.5 holds
   the lag near 67 degrees, and the ladder takes 1.7 dB off RFIN, which raised the loss at slow and 125 C
   from 0.20 to 0.50 dB.

Rest currents with one inverter
   The 2.5 uA rest currents into 21 kOhm (52 mV) that set the rest state through two inverters leave LOP
   at 0.43 to 0.72 V through one. At 10 uA the lines reached the rails except at slow and -40 C, but there
   the tone detector did not release the currents with a 50 mV tone, which cost 1.14 dB of LO duty.

Wider tails at slow
   8 um tail units and a PTAT share in stage 3 gave no gain at slow (33.2 and 30.6 dB). There the wcs HBT
   and resistor time constants set the gain, not the tail headroom.

Rest offsets through the gate bias resistors
   With one inverter a line, PTAT currents into both gates of each driver (9 to 15 uA) and a one-shot that
   shorted the gate pairs reached the rails with the tone off. The unequal shifts loaded the replica trip
   point through its 22 kOhm source, so vt moved 18 mV and vtn 48 mV, and with the 21 kOhm and 100 fF
   settling this was still moving in the measuring window (0.76 dB of LO duty at slow and -40 C). The gate
   nodes are now left alone and the rest state gates each driver's supply side (a footer under LOP's nMOS,
   a header over LON's pMOS).

Footer and header size
   At 4 times the driver the series resistance cost up to 4.5 degrees of phi and 0.44 dB of duty at fast
   and 125 C. At 16 times the footer's leakage pulled LOP 0.11 V low with the tone off there. Eight times
   with small ties that park the open node is kept.

Detector output inverter at fast and 125 C
   The detector's output node rests at 0.83 V of 1.32 V there, next to the trip point of a 0.3 um nMOS
   inverter, so `tone` sat at 0.38 V and half-opened the footer with no tone. The nMOS is 1 um wide now.

PTAT split bias for the pMOS gates
   It centred the LO duty hot (0.03 to 0.06 dB) but dropped the LO high at slow and -40 C to 0.865 V, 1.44
   dB of duty. A half-PTAT mix still cost 0.44 dB there. Not kept.

Tone detector slowed by its drawn inputs
   With the schematic's wire loads raised to the drawn core's (kp and kn 19 and 13 fF), the 5 x 5 um
   coupling caps into the detector give it about 0.65 of its former input. At slow and 125 C with 50 mV the
   detector's output is still rising at the end of the limiter bench's 10 ns, so the footer and header
   stay shut and LOP and LON sit at their rest levels through the window; at tt and 125 C the limiting loss
   rises from -0.11 to 0.27 dB for the same reason. The bench, not the macro, was at fault here, since every
   tone in the macro is held for microseconds. The limiter bench now reads the last four periods of 30 ns,
   where the LO switches at every point (limiting loss -0.12 dB at tt and 125 C, 0.47 dB at slow and 125 C,
   run of c93b7c3). How long the detector takes to release is not printed by any bench yet.

Wire-load estimates against the extraction
   The schematic's wire loads were raised to the drawn core's extracted node totals, each as one capacitor
   to ground. The schematic core then reads 0.168, 0.035 and 0.247 V/V at tt, slow and fast (model bench
   runs of cb3d08f), and the whole macro's calibration 0.164 V/V at tt (run of 0f3414d). The extracted
   core reads 0.155 V/V at slow (core bench, c833f1e), and read 0.250 and 0.293 V/V at tt and fast before
   the LO's footer and header were drawn (af9ed95). The estimates are pessimistic most at slow, where the LO already lags by about 80 degrees. Not traced yet:
   part of each extracted total is likely capacitance that the device models already hold, or coupling
   between the two sides of a differential pair, which a capacitor to ground misplaces. Until the macro
   simulates the extracted core, its schematic rows read low.

A shunt on every node against the solver stops
   ``.option rshunt=1e10`` (10 GOhm from every node to ground) let the calibration's 250 mV tap run at fast
   finish, where it had stopped at 0.25 us in the limiter's npn reference diode, and that corner then read
   0.44 dB (calibration run of 0f3414d). In the trim bench it only moved the stops: 11 of 30 samples stopped
   with it against 9 without, all but one in the limiter's npn13G2 devices, and at fast 5 samples read a
   falling step from code 15 to 16. In the modulator bench it cleared two of the five stopped runs at tt
   (-0.16 and -0.05 V, 0.074 and 0.019 counts) and none at fast, and trapezoidal integration cleared one at
   fast but stopped three at tt. The shunt is kept in the calibration only. The kit's npn13G2 model has
   self-heating on (a thermal node of 0.43 pJ/K and 11 kK/W in a device with Nx = 1), which has not been tried
   off, because the schematic symbol passes only Nx.

LO duty cycle counted in samples
   The limiter bench took each LO line's duty cycle as the share of samples above mid-supply, with 80
   samples a period, so the duty moved in steps of 0.0125 and the duty-cycle cost at 50 mV in steps of
   about 0.03 to 0.09 dB, as large as the 0.05 dB budget it is held to. It now interpolates the mid-supply
   crossings over one period of the window. The finer figures show a systematic skew: LON is high for 0.42
   to 0.48 of the period at every point and LOP for 0.46 to 0.53 (limiter runs of 5e5346a), so the cost is
   0.04 to 0.26 dB on the nominal part. The header over LON's pMOS and the footer under LOP's nMOS are the
   likely cause; they are not resized yet, since the drawn core would have to follow.

Model
-----

Limiter runs of 10 ns read the rest state hot
   The model's first limiter runs stopped at 10 ns like the limiter bench. At tt and 125 C the 250 mV run
   still had LON high for only 23 % of the cycle there, because the tone detector had not released the LO's
   rest state, and the model read that as a 2 dB drop of the gain. Runs of 20 and 40 ns agree within
   0.1 degree of phase and one sample of duty cycle, so the model's limiter runs are 20 ns long and read
   the last eight periods.

Calibrated model reading at slow
   At slow and -40 C the LO lags the tone at the mixer by 78 to 81 degrees (schematic), so the gain is
   about 0.04 V/V and a degree of AM-PM moves the gain nearly six times as much as at tt, where the lag is
   45 degrees. With 2.8 degrees of AM-PM the model's 50 mV tone reads 1.18 dB high against the 0.5 dB row,
   all of it from the filtered output, and its gain agrees with the core's only within 12 %, since half a
   degree of phase is 5 % there. This is the LO phase problem of the whole macro at slow, and bringing the
   phase towards zero is the fix.

Run log lines split by solver notes
   The trim DAC's operating points at fast needed gmin stepping for one code, and ngspice's notes about it,
   written to stderr without buffering, landed inside the half-written stdout line of the code before. The
   bench found no trim_output_20 and stopped. The model bench now writes stderr to a file of its own and
   checks both for errors.

Limiter mirror fault and the model row
   With the first stage's tail mirror at half ratio the AM-PM at tt grows from 1.5 to 7.5 degrees and the
   core's gain at 100 mV rises by 6.5 %, but the model takes its LO phase and duty cycle from the same faulted
   limiter, so its gain rises with it and model_agreement stays at 1.7 % there. A fault inside a block that
   the model measures moves both sides of that row alike. At fast the core's gain rises by 2.0 % while the
   model's falls by 0.4 %, and the row reads 6.1 % against 3.8 % without the fault, so the fault is caught
   at fast only.
