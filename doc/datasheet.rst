Emetrim datasheet
=================

Emetrim reads the amplitude of a 2.4 GHz tone on a transmit-path tap to within 0.5 dB after a two-point
calibration, from -40 to 125 C on a 1.08 to 1.32 V supply. Its output is a bit stream, one bit per 16 MHz clock
cycle, whose share of ones is proportional to the filtered detector output.

Operation
---------

The tone reaches the core through one of two identical arms of ``rf_switch`` (TAP when SEL is low, TEST when it
is high). Each arm is a 2 pF coupling capacitor, a 48 um series switch whose gate is fed through 30 kOhm so that
it follows the tone, and a weak shunt switch that returns the off arm to a bypassed 0.20 V node. RFIN sits at
0.20 V, the mean of VREFP and VREFN.

From RFIN the tone goes two ways. The limiter (three CML stages and a CMOS inverter a side) makes a rail-to-rail
square copy of it, the LO. The mixer's RF+ port takes the tone through a 0.5 kOhm / 1.2 kOhm divider
re-biased to 0.20 V, and its RF- port is AC-grounded at 0.20 V. The four ring switches, driven by the LO,
multiply the tone by its own sign, so the IF output is a full-wave rectified copy whose mean is
``Vout = Gconv * A + Voff`` with ``Gconv = (2/pi) * k * cos(phi)`` and the ring's losses, where k is the
divider's attenuation and phi the phase of the LO against the tone at the ring.

The filter ``lpf`` (7.8 kOhm and 10 pF a side, 2 MHz) removes the 4.8 GHz products. The trim DAC steers up to
31 units of about 7 nA between the two filter outputs, which moves the offset by about 0.5 mV a code with the
tone off. The modulator samples the filtered output on one 0.25 pF capacitor a side, which then takes VREFP or
VREFN in the integrating phase, so the filter sees no mean current. A folded-cascode OTA with a
switched-capacitor CMFB integrates onto 0.5 pF, and a StrongARM comparator clocked at the end of the
integrating phase gives DOUT. Full scale is VREFP - VREFN = 0.2 V.

Calibration
-----------

With the tone off the trim code is set so that the modulator's reading lies near mid-scale. Then tones of 100
and 186 mV are applied through TEST, and with R1 and R2 the readings at those levels::

    G = (R2 - R1) / 86 mV        O = R1 - G * 100 mV        A = (R - O) / G

A reading R of the tap then gives the amplitude A. The ``calibration`` bench makes exactly this calculation on
the filtered output (``model/calibration.py``), and reads 50, 120 and 250 mV tones through TAP.

Ports
-----

=============== ========= ===================================================================
Port            Direction Function
=============== ========= ===================================================================
TAP             in        transmit-path tap, 50 to 250 mV peak, AC-coupled on chip
TEST            in        test port, driven from a 50 Ohm source during calibration
SEL             in        0 selects TAP, 1 selects TEST
EN              in        0 powers the macro down
TRIM0 to TRIM4  in        offset trim code, TRIM0 the LSB
CLK             in        16 MHz modulator clock
DOUT            out       modulator bit, one a clock cycle
IBIAS           in        20 uA into the pin, the only bias source
VREFP, VREFN    in        0.30 V and 0.10 V reference
VDD, VSS        supply    1.08 to 1.32 V
=============== ========= ===================================================================

The decimator (READING, VALID, RST_N) is not built yet.

Figures
-------

RESULTS_BY_CORNER

Noise is not given yet. It will be an estimate from ``.noise`` plus kT/C, since ngspice has no periodic noise
analysis and its devices are silent in a transient; it belongs to the model, which is not built yet. Offsets
before and after trim are given by the ``trim`` bench per mismatch sample (see the design review, DR-6).
