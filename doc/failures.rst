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
   single lead section with the faster driver, and the LO polarity that needs 40 degrees of lead rather
   than 140 of lag, gave -23 to +36 degrees.

Delay measured on different edges
   The limiter bench first took delays from edge crossings, which counted different edges at different
   corners. It now compares fundamentals over four whole periods with an exact 1/80-period step.
