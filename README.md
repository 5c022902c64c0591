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
                                                                                            |
          mixer IF+/IF- --> lpf (7.8 kOhm, 10 pF a side) --+--> modulator --> DOUT
                                        trim_dac ----------+    (shared Cs, folded-cascode OTA,
                                        (TRIM[4:0])              SC CMFB, StrongARM, clock phases)
```

## Results

All figures below are from the schematic (transistors, estimated wire loads, no layout yet), run by `signoff`
on this repository with the kit's corner models: tt (1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and
fast (ff, 1.32 V, 125 C, passives bcs). Rows that name both temperatures ran at -40 and 125 C at every corner.
The last column names the bench. The figures come from the first whole `signoff run signoff/emetrim.toml`
and, for the calibration and trim benches, from `signoff sim` runs of them at every corner after their last
change. CI (`make check`) repeats every one of them, and its verdict is SIGNOFF OPEN: every miss is on the
pending list.

| Row | Specification | tt | slow | fast | Status | Bench |
|---|---|---|---|---|---|---|
| chain_range: count error at 250 mV, whole circuit | at most 2 counts (tt) | 0.001 | | | met | chain |
| supply_current, whole circuit, 120 mV tone | at most 2.6 mA (tt) | 1.91 mA | | | met | chain |
| chain_gain, whole circuit, 120 mV | 0.15 to 0.6 V/V | 0.414 | 0.238 | 0.350 | met | chain |
| chain_count, whole circuit, 120 mV | at most 2 counts | 0.002 | 0.106 | 0.007 | met | chain |
| conversion_gain at 100 mV | 0.15 to 0.6 V/V | 0.425 | 0.501 | 0.349 | met | calibration |
| read_error, 50/120/250 mV after calibration | at most 0.4 dB | 0.77 | 7.39 | 0.22 | pending | calibration |
| residual_offset after trim, 10 samples | at most 1 LSB | 9.5 (4 of 10) | 9.9 (6 of 10) | 18.5 (3 of 10) | pending | trim |
| limiter_full, -40 / 125 C | at most 0.2 dB | 1.04 / 3.41 | 1.20 / 3.57 | 0.99 / 3.96 | pending | limiter |
| modulator_count, 4 inputs | at most 2 counts | 0.02 (2 of 4) | 4.0 (2 of 4) | 0.05 (1 of 4) | pending | modulator |
| ota_phase_margin, -40 / 125 C | at least 55 deg | 67.3 / 59.9 | 68.8 / 62.1 | 62.5 / 56.9 | met | integrator_loop |
| cm_phase_margin, -40 / 125 C | at least 45 deg | 79.1 / 82.3 | 86.4 / 83.5 | 80.4 / 81.9 | met | integrator_loop |
| tap_load (stretch) | at most 150 fF | 151.3 | 152.4 | 150.3 | missed, gates nothing | tap_load |
| model_read_error, model_agreement, drift | | | | | not built | |
| decimator rows | | | | | not built | |

A figure that names "k of n" is the worst of the runs that finished; the others stopped in ngspice, or the trim
search stopped on a falling step (see the design review, DR-6). Every figure is from the schematic; nothing is
laid out yet.

Rows not yet met, and every part of the specification not yet built, are listed with their reasons in
`signoff/pending`, which CI prints. The datasheet (`doc/datasheet.rst`) has the per-corner figures, the design
review (`doc/design_review.rst`) the findings against the plan and the runs that cover them, and
`doc/failures.rst` the designs that did not work on the way.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list. |
| xschem | netlists the leaf schematics in `xschem/` |
| ngspice 45 | simulates the benches, with the PDK's PSP models |
| IHP SG13G2 PDK | device models, symbols and standard cells under `$PDK_ROOT/ihp-sg13g2` |
| Python 3, numpy, pytest | the count and calibration measurements and their tests (`requirements.txt`) |

## Commands

Two commands do all the set-up that the repository needs, on a machine that has the tools above:

```
make demo     # netlist every schematic, then run the whole circuit at the typical corner and print what it read
make check    # netlist, run the tests, then `signoff run` on every configuration in signoff/ (what CI runs)
```

`make demo` runs the `chain` bench: the macro powers up from a supply ramp with the tone off, a 120 mV and a
250 mV tone are applied at the tap, and it prints the conversion gain, the supply current and the modulator's
count against the ideal count. `make swap-check` repeats that run on a copy with TAP and TEST swapped at the
core, which must fail `chain_gain`; it takes too long for CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `rf_switch`, `limiter`, `mixer`, `lpf`, `trim_dac`, `bias`, `ota`, `cmfb`, `sc_integrator`, `comparator`, `clock_phases` |
| `spice/` | the levels above them: `det_core.spice`, `modulator.spice`, `emetrim.spice` |
| `benches/` | one ngspice deck a bench, and the Python measurements that some benches run after ngspice |
| `model/` | the calibration arithmetic |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | tests of the measurements (`cases/`, `fixtures/`, `faults/`) |
| `doc/` | datasheet, design review, failure notes |
