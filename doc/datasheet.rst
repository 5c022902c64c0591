Emetrim datasheet
=================

Emetrim reads the amplitude of a 2.4 GHz tone on a transmit-path tap, and is specified to read it within
0.5 dB after a two-point calibration, from -40 to 125 C on a 1.08 to 1.32 V supply, so that a tester can check
a radio's output level without an RF instrument. The tone is multiplied by its own limited copy in a passive
mixer, a first-order delta-sigma modulator turns the filtered output into one bit per 16 MHz clock cycle, and
a decimator counts the ones over 4096 cycles. Two tones of known level through the test port calibrate gain
and offset at the part's own process and temperature.

Ports
-----

============= ========= ================================== ====================================================
Port          Direction Level                              Function
============= ========= ================================== ====================================================
TAP           in        2.4 GHz tone, 50 to 250 mV peak,   transmit-path tap, read while SEL is low
                        from a 50 Ohm source, AC-coupled
TEST          in        2.4 GHz tone, 100 and 186 mV peak, calibration port, read while SEL is high
                        from a 50 Ohm source, AC-coupled
SEL           in        CMOS                               low selects TAP, high selects TEST
EN            in        CMOS                               high runs the macro; low turns off the bias and
                                                           both arms, stops the clock phases and holds DOUT low
TRIM[4:0]     in        CMOS, static                       offset trim code, TRIM4 the MSB, mid-scale at 16
CLK           in        CMOS, 16 MHz                       modulator and decimator clock
DOUT          out       CMOS                               modulator bit, one a CLK cycle
IBIAS         in        20 uA into the pin                 the only bias current
VREFP         in        0.30 V                             upper reference
VREFN         in        0.10 V                             lower reference
VDD, VSS      supply    1.08 to 1.32 V                     one supply
RST_N         in        CMOS, low asserts                  decimator reset, released through two flops
READING[12:0] out       CMOS                               ones counted over 4096 CLK cycles (0 to 4096)
VALID         out       CMOS                               high for the CLK cycle in which READING loads
============= ========= ================================== ====================================================

A tone level is the peak open-circuit voltage of its 50 Ohm source, and the two arms are identical, so a level
means the same at either port. VREFP - VREFN sets the modulator's full scale to +-0.2 V, and their mean,
0.20 V, is the DC level of the RF and IF nodes. The limiter's, OTA's and trim DAC's tails are all mirrored
from IBIAS, so IBIAS must be 20 uA. Another ordinary value, 10 or 50 uA say, moves the limiter's gain, the
trim step and the supply current, and none of the figures below holds for it.

Results
-------

================================== =============== =============== =============== ============== ===== ======
Row                                tt              slow            fast            Specification  Run   Source
================================== =============== =============== =============== ============== ===== ======
read_error, worst of 50/120/250 mV 0.24 dB (sch.)  2.81 dB (sch.)  0.44 dB (sch.)  at most 0.4 dB ci    sch.
                                   fails on extr.  fails on extr.  fails on extr.
conversion_gain at 100 mV          0.164 V/V       0.031 V/V       0.234 V/V       0.15 to 0.6    ci    sch.
core_gain at 100 mV                0.247 V/V       0.155 V/V       0.291 V/V       0.15 to 0.6    ci    extr.
residual_offset, 10 samples        0.41 LSB (7/10) 0.44 LSB (9/10) 0.64 LSB (5/10) at most 1 LSB  ci    sch.
modulator_count, 4 inputs          0.075 (1/4)     0.070           0.156 (2/4)     at most 2      ci    sch.
ota_phase_margin, lower phase      69.7 / 66.8 deg 71.7 / 68.0 deg 67.6 / 65.7 deg at least 55    ci    sch.
cm_phase_margin                    79.1 / 81.6 deg 82.9 / 83.0 deg 80.0 / 81.0 deg at least 45    ci    sch.
supply_current, 120 mV tone        2.21 mA                                         at most 2.6    ci    sch.
chain_gain, 120 mV at the tap      0.162 V/V       0.036 V/V       0.233 V/V       0.15 to 0.6    ci    sch.
chain_count, 120 mV                0.0085          0.0068          0.0039          at most 2      ci    sch.
chain_range, 250 mV                0.0069                                          at most 2      ci    sch.
limiter_full                       -0.24 / -0.12   -0.14 / 0.47 dB -0.34 / -0.45   at most 0.2 dB lim   sch.
model_read_error                   0.32 dB         1.18 dB         0.26 dB         at most 0.5 dB model model
model_agreement, schematic core    3.0 %           12.0 %          3.8 %           at most 5 %    model model
model_agreement, extracted core    0.173, 30 % low 0.039, 75 % low 0.238, 18 % low at most 5 %    model model
                                                                                                  ci    extr.
decimator_bench                    0 failures                                      0              dec   RTL
decimator_reset                    0 unknown bits                                  0              dec   RTL
decimator_slack_slow               0.346 ns                                        at least 0     dec   routed
decimator_slack_fast               0.091 ns                                        at least 0     dec   routed
decimator_routing                  0 violations                                    0              dec   routed
drift (stretch)                    0.85 dB         4.13 dB         0.29 dB         at most 1.5 dB model model
tap_load (stretch)                 257 fF          244 fF          258 fF          at most 150 fF ci    sch.
================================== =============== =============== =============== ============== ===== ======

===== ==========================================================================================================
Run   What was run
===== ==========================================================================================================
ci    the clean-clone ``.ci/run`` of a13d762: ``signoff run`` of both configurations, 90.5 minutes on 8 cores
lim   ``signoff sim`` of the limiter bench on c93b7c3 (the same figures as in ci)
model the model bench runs of ``make sweep-level`` on cb3d08f (the same figures as in ci)
dec   ``signoff sim`` of the decimator benches on 88c92fb (the same figures as in ci)
===== ==========================================================================================================

"sch." is the schematic core (``det_core.spice`` with estimated wire loads) and "extr." the drawn core,
extracted. The specification judges read_error, conversion_gain and model_agreement on the extracted core,
which the macro's configuration does not simulate yet, so its read_error and conversion_gain figures above are
the schematic core's. On the extracted core read_error fails at every corner, so the 0.24 dB at tt is not a
pass. The model takes its parameters from the schematic blocks, so its gain at 100 mV falls short of the
extracted core's core_gain at every corner, and model_read_error is not shown met at any corner while the
model follows the schematic core. The tap_load figures are the schematic core's too, and the drawn core loads
the tap more.

A figure that names "k/n" is the worst of the k runs that finished; the others stopped in ngspice with
'timestep too small', in the limiter's npn13G2 devices or at a clock-phase edge. The rows that miss are in
``signoff/pending`` with their reasons. In ci the macro's configuration ended SIGNOFF OPEN and the drawn
core's SIGNOFF PASS. The main cause at slow is the LO's phase: the bipolar stages lag about the same at every
corner, but the one CMOS inverter a line lags 57 degrees at slow and -40 C against 14 at fast and 125 C, so
the LO lags the tone at the ring by about 80 degrees there (limiter bench). The schematic's wire loads, each
an extracted node total put to ground, read lower than the drawn core (0.035 against 0.155 V/V at slow in the
model bench and the core bench).

Other figures
~~~~~~~~~~~~~

========================================== =============== =============== =============== =====
Figure                                     tt              slow            fast            Run
========================================== =============== =============== =============== =====
Offset at the modulator input, code 16     0.19 mV         0.15 mV         0.63 mV         model
Offset after trim, nominal part (code)     0.19 mV (16)    0.15 mV (16)    0.03 mV (15)    model
Trim LSB, worst DNL                        0.63 mV, 0.02   0.65 mV, 0.02   0.62 mV, 0.03   model
Production trim, 4 model parts, residual   0.14 to 0.43    0.17 to 0.29    0 to 0.43 LSB   prod
Production trim, worst reading             0.21 to 0.25 dB 1.04 to 1.40 dB 0.26 to 0.38 dB prod
Noise of one reading (estimate)            0.042 counts    0.035 counts    0.051 counts    model
Limiter gain at 2.4 GHz, -40 / 125 C       36.9 / 34.1 dB  33.2 / 30.4 dB  39.8 / 36.6 dB  lim
AM-PM, 50 to 250 mV, -40 / 125 C           0.65 / 1.48 deg 2.87 / 1.30 deg 1.44 / 2.91 deg lim
LO phase at the ring, 50 mV, -40 / 125 C   -48.3 / -44.0   -80.4 / -70.6   -28.2 / -27.2   lim
LO high / low at 50 mV, -40 C              1.114 / 0.046 V 0.909 / 0.072 V 1.199 / 0.083 V lim
Tone-off LOP / LON, -40 C                  1.200 / 0.000 V 1.080 / 0.000 V 1.320 / 0.000 V lim
LO duty cost at 50 mV, -40 / 125 C         0.07 / 0.20 dB  0.04 / 0.13 dB  0.16 / 0.26 dB  duty
Limiter and drivers, 50 mV, -40 / 125 C    1.63 / 2.33 mA  1.19 / 1.76 mA  2.28 / 3.07 mA  lim
OTA DC gain, -40 / 125 C                   64.2 / 58.6 dB  63.5 / 55.5 dB  64.5 / 59.0 dB  ci
========================================== =============== =============== =============== =====

"duty" is the limiter bench on 5e5346a, which takes each LO line's duty cycle from its interpolated
crossings; the earlier bench counted samples above mid-supply, in steps of 1/80 of a period. At every point
LON is high for less than half the period (0.42 to 0.48) and LOP for about half (0.46 to 0.53), which points
at the header in series with LON's pMOS and the footer under LOP's nMOS rather than at mismatch. "prod" is
``make production`` on c8695a2, which trims and calibrates four model parts a corner (the nominal
part and three seeded offsets) from the block parameters of the "model" runs and reads 50, 120 and 250 mV.
The noise is an estimate: ``.noise`` of the core with the LO at rest plus kT/C of the sampling capacitors,
since ngspice has no periodic noise analysis (Model, below). The tap's input capacitance is the tap_load row
above. The RF+ ladder that centres the LO phase loads RFIN, so with the schematic core it is about 250 fF
against the 150 fF stretch row, and the drawn core loads the tap more.

.. image:: model_transfer.png
   :width: 420

The model's filtered output and calibrated read error against the tone at the tap, one 4096-cycle reading a
level after a calibration at 100 and 186 mV (nominal part, "model" runs). The error at slow is the LO phase
above.

.. image:: limiter_transfer.png
   :width: 420

The third CML stage's output (fundamental, differential) and the LO's phase at the ring against the tone at
TEST, at each corner's own temperature (``make curves`` on 9642c9d, schematic). Below about 10 mV the LO does
not switch cleanly and the phase wanders.

Operation
---------

The tone reaches the core through one of two identical arms of ``rf_switch`` (TAP when SEL is low, TEST when it
is high). Each arm is a 2 pF coupling capacitor, a 48 um series switch whose gate is fed through 30 kOhm so that
it follows the tone, and a weak shunt switch that returns the off arm to a bypassed 0.20 V node. RFIN sits at
0.20 V, the mean of VREFP and VREFN, through a 10 kOhm divider, so it settles within about 0.2 us of power-up.

From RFIN the tone goes two ways. The limiter makes a rail-to-rail square copy of it, the LO. It has three
npn13G2 CML stages with 1 kOhm rppd loads, AC coupling into every stage and bases biased from a diode that
follows VBE through 40 kOhm, so a stage keeps its base-collector junction off at 250 mV and gains headroom when
hot. Stages 1 and 2 take PTAT tails from an npn Widlar cell, which holds the gain of a bipolar stage (its load
drop over VT) nearly flat with temperature. One split-gate CMOS inverter a line drives the ring. With no tone
a footer under LOP's nMOS and a header over LON's pMOS, opened by a tone detector on the third stage, hold LOP
at VDD and LON at VSS, so the ring's DC path, the trim step and the offset are defined. The bipolar chain
delays the LO by about the same phase at every corner (it lags about 90 degrees), and what spreads is the
inverter, 57 degrees at slow and -40 C against 14 at fast and 125 C. The mixer's RF+ port takes the tone
through a three-section RC lag (about 100, 150 and 225 Ohm with 200, 133 and 89 fF), re-biased to 0.20 V
through 8 kOhm, which centres the phase and attenuates by k = 0.52 to 0.63. Its RF- port is AC-grounded at
0.20 V. The four ring switches, driven by the LO, multiply the tone by its own sign, so the IF output is a
full-wave rectified copy whose mean is ``Vout = Gconv * A + Voff`` with ``Gconv = (2/pi) * k * cos(phi)`` and
the ring's losses, where phi is the phase of the LO against the tone at the ring.

The filter ``lpf`` (7.8 kOhm a side and 5 pF across the outputs, 2 MHz) removes the 4.8 GHz products. Its
common mode sees only 1 pF a side, so it follows the RF bias within a few tens of ns. The trim DAC steers 31
units of about 27 nA between the two filter outputs, which moves the offset by about 0.5 mV a code around the
18 kOhm loop through the filter, the ring and the RF+ divider. The modulator samples the filtered output on one
0.25 pF capacitor a side, which then takes VREFP or VREFN in the integrating phase, so the filter sees no mean
current. A folded-cascode OTA with a switched-capacitor CMFB integrates onto 0.5 pF, and a StrongARM comparator
clocked at the end of the integrating phase gives DOUT. Full scale is VREFP - VREFN = 0.2 V.

The detector core (switch, limiter, mixer, filter) is drawn by ``layout/det_core.tcl`` in 487 x 362 um, with
mirrored switch arms, the mixer's four switches common-centroid in one ten-finger row with dummies,
interdigitated limiter pairs, and matched filter resistors and capacitors.

.. image:: det_core_layout.png
   :width: 600

Calibration
-----------

With the tone off the trim code is set so that the modulator's reading lies near mid-scale. Then tones of 100
and 186 mV are applied through TEST, and with R1 and R2 the readings at those levels::

    G = (R2 - R1) / 86 mV        O = R1 - G * 100 mV        A = (R - O) / G

A reading R of the tap then gives the amplitude A. The ``calibration`` bench makes exactly this calculation on
the filtered output (``model/calibration.py``), and reads 50, 120 and 250 mV tones through TAP. Each tone is
its own run from power-up, held 1.3 us before its window, and read over 16 to 20 whole clock cycles chosen so
that the integrator ends near its start. The charge that the sampling capacitor took, and the charge the
filter's own capacitance gained, are added back with terms fitted over all tones' windows.

Decimator
---------

``rtl/decimator.sv`` counts the ones on DOUT over windows of 4096 CLK cycles (a sinc1 filter) and loads the
count into READING at the end of each window, with VALID high for that one cycle. READING holds until the next
window. RST_N clears the counters at once, and its release passes through two flops, so the first window starts
at the third rising CLK edge after RST_N rises. A window at 16 MHz lasts 256 us.

Its testbench (``tb/decimator_tb.sv``, run by ``benches/decimator.py``) feeds DOUT streams that the bit-level
modulator of the model makes for known inputs, including all-zero and all-one windows and a window that starts
right after reset, and compares every reading and every VALID pulse with the model's own count. The reset
test asserts RST_N between clock edges and counts output bits that are still unknown afterwards.
``flow/run.sh`` takes the RTL through the PDK's stock OpenROAD-flow-scripts with the slow and fast Liberty
corners, and times the routed database one corner at a time with a 5 % derate.

======================================= ================================================
Figure (``signoff sim`` of 88c92fb)     Value
======================================= ================================================
Testbench failures, 16 windows          0
Output bits unknown after reset         0
Worst slack, slow Liberty corner        0.346 ns (hold; setup 42.26 ns)
Worst slack, fast Liberty corner        0.091 ns (hold; setup 42.99 ns)
Violations after detailed routing       0
Cells, routed                           203 (41 flops, 18 hold buffers), 3654 um2
Die                                     123.7 um square, 48 % utilisation
Flow time                               about 2 minutes on two threads
======================================= ================================================

The clock has 0.25 ns of setup and 0.1 ns of hold uncertainty, and DOUT and the outputs take 30 % of the
period as IO delay. RST_N is a false path, since the synchroniser retimes its release.

Model
-----

The Python model in ``model/`` follows the detector term by term. The ``model`` bench runs each block at the
corner and at -40, 27 and 125 C: an AC run of the switch arm and the RF+ ladder, 20 ns limiter runs at 50, 100
and 250 mV for the LO's phase and duty cycle, operating points of the core and trim DAC at all 32 codes, and
the OTA's DC gain for the integrator's leak. The conversion gain is then::

    Gconv(A) = (2/pi) * s(A) * k(A) * cos(phi(A)) * (sin(pi Dn) + sin(pi Dp)) / 2

with s the switch arm's RFIN amplitude per volt of tone, k the ladder's attenuation to RF+, phi the LO against
RF+ and Dn, Dp the duty cycles of LON and LOP, each read between the three levels on a curve in log(A). The
filter draws no DC current, so the mixer and filter add no loss of their own in the model, and whatever the
transistors lose beyond these terms shows as the gap to the core. ``model/part.py`` turns the filtered output
into 4096-cycle counts with the bit-level modulator, whose integrator state carries from one reading to the
next as on the chip. The bench calibrates a part as in production (each calibration point the mean of 8
windows) and reads 50, 120 and 250 mV once each through TAP.

The core's own gain comes from a 0.6 us run at 100 mV from the operating point. Three window means at 0.3,
0.4 and 0.5 us are fitted with one exponential for the settled value. Runs of 1.7 us read 0.16781 V/V at tt
and 0.24734 V/V at fast over 1.5 to 1.7 us, the same as the fit to five digits, while the last short window
alone reads 0.6 % low at tt; the long run takes 2.9 times the CPU. A 20 ps step at slow reads 0.9 % above the
bench's 40 ps. The core compared is the schematic one, because signoff hands the drawn ``det_core`` to every
deck that instantiates it once it has a layout key, and the limiter, tap_load and chain benches would move
with it.

============================================ ============== ============== ============== ===============
Figure (model bench, schematic)              tt             slow           fast           Specification
============================================ ============== ============== ============== ===============
Calibrated read error, worst tone (model)    0.32 dB        1.18 dB        0.26 dB        at most 0.5
Filtered-output share of it (model)          0.23 dB        1.18 dB        0.32 dB
Model gain at 100 mV                         0.173 V/V      0.039 V/V      0.238 V/V
Core gain at 100 mV (schematic)              0.168 V/V      0.035 V/V      0.247 V/V
Core gain at 100 mV (extracted, ci)          0.247 V/V      0.155 V/V      0.291 V/V
Model against the schematic core             3.0 %          12.0 %         3.8 %
Model against the extracted core             30 % low       75 % low       18 % low       at most 5
Drift from a 27 C calibration (stretch)      0.85 dB        4.13 dB        0.29 dB        at most 1.5
LO phase at 50 / 250 mV (limiter runs)       -45.0 / -46.4  -80.7 / -77.9  -27.2 / -30.3
Offset at code 16, before trim               0.19 mV        0.15 mV        0.63 mV
Offset after trim (code)                     0.19 mV (16)   0.15 mV (16)   0.03 mV (15)
Trim LSB, worst DNL                          0.63 mV, 0.02  0.65 mV, 0.02  0.62 mV, 0.03
Reading noise, 4096 cycles (estimate)        0.042 counts   0.035 counts   0.051 counts
CPU time of the bench, of it the core run    215 s, 154 s   160 s, 104 s   209 s, 146 s
============================================ ============== ============== ============== ===============

The figures are from the model bench runs of ``make sweep-level`` (commits 89d8d60 to cb3d08f), except the
extracted core's gain, which is the core bench's in ci. CI compares the model with the schematic core, for the
reason above, and the specification with the extracted one (Results). The slow column is at -40 C and the fast
column at 125 C, as their corners are; the LO phase at slow is taken at -40 C. The offsets are those of the
nominal part (no mismatch draw): the core and trim DAC at code 16 with the tone off, and at the nearest code.
The part model adds a seeded draw with a sigma of 1.9 mV.

Model sweeps
~~~~~~~~~~~~

``make sweep-level`` and ``make sweep-temperature`` run the model bench once a corner and then the model alone
(``model/sweep.py``), outside CI. They write ``level.csv`` and ``temperature.csv`` under ``build/sweeps`` and
``build/sweeps_temperature``. The figures below are from those runs on commits 89d8d60 to cb3d08f (schematic
blocks, nominal part). Each reading is one 4096-cycle window after a calibration at 100 and 186 mV, so a
reading carries up to about a count of quantisation, which is 0.1 dB at 50 mV and tt.

========= ========================================== ========================== ==========================
Corner    Read error, 50 to 250 mV in 1 dB steps     Worst, recalibrated at     Worst, calibrated at 27 C
                                                     -40 to 125 C               and read at -40 to 125 C
========= ========================================== ========================== ==========================
tt        -0.32 dB at 50 mV, 0.16 dB at most above   0.42 dB (125 C)            0.85 dB (-40 C)
slow      1.18 dB at 50 mV, 0.55 dB at 63 mV         1.18 dB (-40 C)            4.13 dB (-40 C)
fast      -0.27 dB at 56 mV, 0.14 dB at most above   0.28 dB (60 C)             0.37 dB (-40 C)
========= ========================================== ========================== ==========================

The temperature sweep ran the blocks at -40, -10, 27, 60, 90 and 125 C at each corner's process and supply.
At slow the LO lags by 68 to 81 degrees over that range, so the model's gain at 100 mV grows from 0.039 to
0.082 V/V between -40 and 125 C and nothing short of recalibration follows it.

The quantisation line of the error budget, 1 + 2.16/8 counts, takes an eighth of a count on each 8-window
mean. Two counts over 8 windows is a quarter count, so the line is 1.54 counts, 0.088 dB at 50 mV and 0.3 V/V,
against the 0.08 dB given (the model's tests keep this as a listed miss).

Noise is an estimate, since ngspice has no periodic noise analysis and its devices are silent in a transient.
The core's output noise density comes from ``.noise`` at its operating point with the LO at rest, which
misses the noise that the switching mixer folds down, and is weighted by the 4096-cycle window's
sinc^2. The kit's rppd resistors do make thermal noise in ``.noise`` (1.00 times 4kTR for one 7.8 kOhm
filter resistor, without KLU). The modulator adds kT/C of its 0.26 pF sampling capacitors, four samples a
cycle. At tt that is 0.9 uV from the core and 4.0 uV from kT/C, against 98 uV a count.

Crossings
---------

``make crossings`` ran each block's shortest bench at the crossings of the specification's ranges, at the
crossing's own temperature (``signoff/studies/crossings.toml``, run of b2fcd84, schematic). ss at 1.08 V and
125 C is the slow corner at its hot end, and ff at 1.32 V and -40 C the fast corner at its cold end, so those
two columns repeat the corner runs.

=============================== ============= ============= ============= ============= =============
Figure                          ss 1.08 V     ff 1.08 V     ff 1.32 V     ss, bcs       ff, wcs
                                125 C         125 C         -40 C         -40 C         125 C
=============================== ============= ============= ============= ============= =============
Limiting loss                   0.47 dB       -0.31 dB      -0.34 dB      -0.26 dB      0.05 dB
Limiter gain at 2.4 GHz         30.4 dB       35.1 dB       39.8 dB       35.4 dB       34.0 dB
AM-PM, 50 to 250 mV             1.30 deg      1.91 deg      1.44 deg      2.80 deg      1.18 deg
LO phase at the ring, 50 mV     -70.6 deg     -36.0 deg     -28.2 deg     -73.6 deg     -39.0 deg
LO high / low at 50 mV          0.94 / 0.04 V 1.01 / 0.07 V 1.20 / 0.08 V 0.89 / 0.09 V 1.17 / 0.12 V
LO duty-cycle cost at 50 mV     0.11 dB       0.17 dB       0.17 dB       0.06 dB       0.24 dB
Limiter and drivers             1.76 mA       2.41 mA       2.28 mA       1.26 mA       2.89 mA
OTA margin, lower phase         68.0 deg      65.6 deg      67.6 deg      69.6 deg      69.0 deg
CMFB margin                     83.0 deg      82.7 deg      80.0 deg      82.4 deg      81.2 deg
OTA DC gain                     55.5 dB       56.1 dB       64.5 dB       64.2 dB       55.7 dB
Tap capacitance                 246 fF        251 fF        257 fF        245 fF        259 fF
Modulator count error, 0.01 V   0.011         stopped       stopped       stopped       stopped
=============================== ============= ============= ============= ============= =============

The limiter misses its row at ss and 125 C, as at the slow corner's hot end, and the modulator's run stops in
ngspice ('timestep too small', at node inp or ibias within a few ns of a clock edge) at four crossings, so
those have no count. Neither is mended; both are listed in ``signoff/pending`` under the rows that they
share with the corners. The OTA keeps more than 65 degrees everywhere, and the LO reaches within 0.12 V of
each rail, though not within 50 mV at ss and -40 C.

Mismatch
--------

``make mismatch-quick`` ran the limiter and tap_load benches over ten fixed-seed samples at tt
(``signoff/studies/mismatch.toml``, run of 5e5346a, schematic). The LO duty-cycle cost at 50 mV is 0.04 to
0.35 dB over the samples (0.14 to 0.35 dB in eight of them), against the 0.05 dB of the error budget, and the
tap arm's gain to RFIN differs from the test arm's by -0.0071 to +0.0087 dB. Most of the duty cost is the
drivers' systematic skew above, which the nominal part shows too (0.07 dB at tt and -40 C, 0.20 dB at 125
C). The calibration over the same ten samples (``make mismatch``) takes 60 to 90 CPU-minutes a sample and was
not run.
