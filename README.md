# Emetrim

Emetrim is an RF amplitude-detector macro in IHP SG13G2 for industrial wireless-sensor radios. It reads the
amplitude of a 2.4 GHz tone on a transmit-path tap, so that a tester can check the output level without an RF
instrument. The tone is multiplied by its own limited copy in a passive mixer, which then works as a synchronous
full-wave rectifier, and the low-pass output is proportional to the amplitude. A first-order switched-capacitor
delta-sigma modulator turns that output into a bit stream. Gain and offset move by tens of percent with process
and temperature, so the part calibrates itself with two tones of known level (100 and 186 mV peak) applied
through a test arm that is identical to the tap arm.

```
TAP  --[arm A]--+                        +--> divider --> mixer RF+   (RF- at AC ground, 0.20 V)
                +-- RFIN (DC 0.20 V) ----+
TEST --[arm B]--+   rf_switch, SEL       +--> limiter: 3 CML stages + CMOS LO drivers --> mixer LO+/LO-
                                           (tone off: LOP high, LON low)
                                                                                            |
          mixer IF+/IF- --> lpf (7.8 kOhm, 5 pF across) ----+--> modulator --> DOUT
                                        trim_dac ----------+    (shared Cs, folded-cascode OTA,
                                        (TRIM[4:0])              SC CMFB, StrongARM, clock phases)
```

## Results

All figures below are from the schematic (transistors, estimated wire loads) unless the row says extracted.
"CI" is the clean-clone `.ci/run` of commit c9ba8f6, in which the calibration bench ran out of its 30-minute
limit at every corner; "cal" is `signoff sim signoff/emetrim.toml calibration` of the same sources with the
limit raised, which is what CI now runs; "core" is `signoff run signoff/det_core.toml` of the same commit in a
clean clone. Corners: tt (1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs), fast (ff, 1.32 V, 125 C,
passives bcs); rows that name both temperatures ran at -40 and 125 C at every corner. The verdict of both
configurations is SIGNOFF OPEN: every miss is on the pending list.

| Row | Specification | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| chain_range, count error at 250 mV | at most 2 counts (tt) | 0.0071 | | | met | CI |
| supply_current, 120 mV tone | at most 2.6 mA (tt) | 2.33 mA | | | met | CI |
| chain_gain, 120 mV at the tap | 0.15 to 0.6 V/V | 0.317 | 0.0082 | 0.303 | pending (slow) | CI |
| chain_count, 120 mV | at most 2 counts | 0.0010 | 0.0023 | 0.0027 | met | CI |
| conversion_gain at 100 mV | 0.15 to 0.6 V/V | 0.307 | -0.045 | 0.307 | pending (slow) | cal |
| read_error, 50/120/250 mV after calibration | at most 0.4 dB | 0.86 | 4.18 | 0.66 | pending | cal |
| residual_offset after trim, 30 samples | at most 1 LSB | 0.47 (6 of 10) | 0.42 (8 of 10) | 0.57 (5 of 10) | pending | CI |
| limiter_full, -40 / 125 C | at most 0.2 dB | 1.45 / 3.78 | 1.58 / 4.33 | 1.65 / 3.88 | pending | CI |
| modulator_count, 4 inputs | at most 2 counts | 0.073 | 0.150 | 1.11 (3 of 4) | pending | CI |
| ota_phase_margin, -40 / 125 C, lower of both phases | at least 55 deg | 69.8 / 67.0 | 71.8 / 68.1 | 67.8 / 65.9 | met | CI |
| cm_phase_margin, -40 / 125 C | at least 45 deg | 79.2 / 81.6 | 83.0 / 83.0 | 80.1 / 81.0 | met | CI |
| tap_load (stretch) | at most 150 fF | 113.3 | 113.7 | 106.9 | met, gates nothing | CI |
| core_gain, extracted core at 100 mV | 0.15 to 0.6 V/V | 0.0021 | 0.0059 | 0.0011 | pending | core |
| model_read_error, model_agreement, drift | | | | | not built | |
| decimator rows | | | | | not built | |

A figure that names "k of n" is the worst of the runs that finished; the others stopped in ngspice, or the trim
search met a falling step. The drawn core passes DRC and LVS (158 devices, 11 ports), and its layout fault is
caught; its extracted gain is near zero because the drawn limiter carries 44 to 130 fF on its RF nodes, so the
macro's benches still simulate the schematic cells.

Rows not yet met, and every part of the specification not yet built, are listed with their reasons in
`signoff/pending`, which CI prints. The datasheet (`doc/datasheet.rst`) has the per-corner figures, the
crossings and the mismatch study, the design review (`doc/design_review.rst`) the findings and the runs that
cover them, and `doc/failures.rst` the designs that did not work on the way.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list. |
| xschem | netlists the leaf schematics in `xschem/` |
| Magic, KLayout (with its Python module) | draw the detector core from `layout/det_core.tcl` and add the rppd marker layer; signoff's DRC, LVS and extraction use them with netgen |
| ngspice 45 | simulates the benches, with the PDK's PSP models |
| IHP SG13G2 PDK | device models, symbols and standard cells under `$PDK_ROOT/ihp-sg13g2` |
| Python 3, numpy, pytest, klayout | the count, calibration and trim measurements and their tests, and the GDS marker step (`requirements.txt`) |

## Commands

Two commands do all the set-up that the repository needs, on a machine that has the tools above:

```
make demo     # netlist every schematic, draw the core, then run the whole circuit at the typical corner
make check    # netlist, draw the core, run the tests, then `signoff run` on every configuration in signoff/ (what CI runs)
```

`make check` runs `signoff/emetrim.toml` (the macro, kind models) and `signoff/det_core.toml` (the drawn
core, kind analog: DRC, LVS, extraction and its own gain row) side by side, and prints each log when both are
done. `make demo` runs the `chain` bench: the macro powers up from a supply ramp with the tone off, a 120 mV and a
250 mV tone are applied at the tap, and it prints the conversion gain, the supply current and the modulator's
count against the ideal count. `make swap-check` repeats that run on a copy with TAP and TEST swapped at the
core, which must fail `chain_gain`; it takes too long for CI. Outside CI, `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges, and `make mismatch` (or `make mismatch-quick`, without the calibration) runs ten
fixed-seed samples at tt; both configurations are in `signoff/studies/` and their results are in the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `rf_switch`, `limiter`, `mixer`, `lpf`, `trim_dac`, `bias`, `ota`, `cmfb`, `sc_integrator`, `comparator`, `clock_phases` |
| `spice/` | the levels above them: `det_core.spice`, `modulator.spice`, `emetrim.spice` |
| `benches/` | one ngspice deck a bench, and the Python measurements that some benches run after ngspice |
| `model/` | the calibration arithmetic |
| `layout/` | the Magic Tcl script that draws `det_core`, and the KLayout step that adds the rppd marker |
| `signoff/` | the two configurations, the locked limits copies, the pending list, and `studies/` outside CI |
| `tests/` | tests of the measurements (`cases/`, `fixtures/`, `faults/`) |
| `doc/` | datasheet, design review, failure notes |
