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

Figures are from the schematic (transistors, estimated wire loads) unless the row says extracted, model or
RTL. Corners: tt (1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives and bipolars wcs), fast (ff, 1.32 V, 125 C,
bcs); rows that name both temperatures ran at -40 and 125 C at every corner, given as -40 / 125. Every figure
is from "ci", the clean-clone `.ci/run` of a13d762 (`signoff run` of both configurations, 90.5 minutes and
about 640 CPU-minutes on 8 cores). The macro's configuration ended SIGNOFF OPEN, with every miss on the
pending list, and the drawn core's SIGNOFF PASS.

| Row | Specification | tt | slow | fast | Status |
|---|---|---|---|---|---|
| read_error, 50/120/250 mV after calibration, schematic core | at most 0.4 dB | 0.24 | 2.81 | 0.44 | pending: fails at every corner on the extracted core, on which it is judged |
| conversion_gain at 100 mV, schematic core | 0.15 to 0.6 V/V | 0.164 | 0.031 | 0.234 | pending: judged on the extracted core, not yet simulated in the macro |
| core_gain, extracted core at 100 mV | 0.15 to 0.6 V/V | 0.247 | 0.155 | 0.291 | met |
| residual_offset after trim, 10 samples a corner | at most 1 LSB | 0.41 (7 of 10) | 0.44 (9 of 10) | 0.64 (5 of 10) | pending |
| modulator_count, 4 inputs | at most 2 counts | 0.075 (1 of 4) | 0.070 | 0.156 (2 of 4) | pending |
| ota_phase_margin, lower of both phases | at least 55 deg | 69.7 / 66.8 | 71.7 / 68.0 | 67.6 / 65.7 | met |
| cm_phase_margin | at least 45 deg | 79.1 / 81.6 | 82.9 / 83.0 | 80.0 / 81.0 | met |
| supply_current, 120 mV tone | at most 2.6 mA (tt) | 2.21 mA | | | met |
| chain_gain, 120 mV at the tap | 0.15 to 0.6 V/V | 0.162 | 0.036 | 0.233 | pending (slow) |
| chain_count, 120 mV | at most 2 counts | 0.0085 | 0.0068 | 0.0039 | met |
| chain_range, 250 mV | at most 2 counts (tt) | 0.0069 | | | met |
| limiter_full | at most 0.2 dB | -0.24 / -0.12 | -0.14 / 0.47 | -0.34 / -0.45 | pending (slow, 125 C) |
| model_read_error (model of the schematic core) | at most 0.5 dB | 0.32 | 1.18 | 0.26 | pending: not shown met at any corner while the model follows the schematic core |
| model_agreement, model against the schematic core (the comparison that CI makes) | at most 5 % | 3.0 | 12.0 | 3.8 | pending (slow) |
| model_agreement, model (0.173 / 0.039 / 0.238 V/V) against core_gain of the extracted core | at most 5 % | 30 low | 75 low | 18 low | pending: fails at every corner |
| decimator_bench, decimator_reset (RTL) | 0 | 0, 0 | | | met |
| decimator_slack_slow, decimator_slack_fast (routed) | at least 0 ns | 0.346, 0.091 | | | met |
| decimator_routing | 0 violations | 0 | | | met |
| drift from a 27 C calibration (stretch, model) | at most 1.5 dB | 0.85 | 4.13 | 0.29 | missed at slow, gates nothing |
| tap_load (stretch), schematic core | at most 150 fF | 257 | 244 | 258 | missed, gates nothing; the drawn core loads the tap more |

A figure that names "k of n" is the worst of the runs that finished; the others stopped in ngspice with
'timestep too small', in the limiter's npn13G2 devices or near a clock-phase edge. The misses at slow come
from the LO's phase: the LO lags the tone at the ring by about 80 degrees at slow and -40 C against 28 to 48
elsewhere. The specification judges read_error, conversion_gain and model_agreement on the extracted core,
which the macro's configuration does not simulate yet, so the figures that CI prints for those rows are the
schematic core's. The schematic's wire loads read lower than the drawn core (0.035 against 0.155 V/V at slow).
The model takes its parameters from the schematic blocks, so its read error says nothing about the drawn core.
The drawn core passes DRC and LVS (131 devices, 11 ports) and its layout fault is caught. The RF+ ladder that
centres the LO phase loads RFIN, so the tap sees about 250 fF with the schematic core, and more with the drawn
one. The datasheet has the ports, the offsets before and after trim, the noise estimate, the production trim
of model parts, the crossings and the curves.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list. |
| xschem | netlists the leaf schematics in `xschem/` |
| Magic, KLayout (with its Python module) | draw the detector core from `layout/det_core.tcl` and add the rppd marker layer; signoff's DRC, LVS and extraction use them with netgen |
| ngspice 45 | simulates the benches, with the PDK's PSP models |
| Icarus Verilog | runs the decimator's self-checking testbench and reset test |
| Yosys, OpenROAD-flow-scripts | take the decimator through the PDK's stock flow (`flow/run.sh`), and OpenSTA times the routed database at the slow and fast Liberty corners |
| IHP SG13G2 PDK | device models, symbols and standard cells under `$PDK_ROOT/ihp-sg13g2` |
| Python 3, numpy, pytest, matplotlib, klayout | the measurements, the model and the production trim with their tests, the datasheet plots, and the GDS marker step (`requirements.txt`) |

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
`make sweep-level` and `make sweep-temperature` run the `model` bench once a corner and then sweep the Python
model's calibrated reading against tone level (50 to 250 mV in 1 dB steps) and temperature (-40 to 125 C);
they write CSV files under `build/` and their results are in the datasheet. The level sweep also rewrites
`doc/data/model_level.csv` and `doc/model_transfer.png`, and `make curves` rewrites the limiter's transfer
(`doc/data/limiter_sweep.csv`, `doc/limiter_transfer.png`); these generated files are committed with their
generator, `doc/plots.py`.

### Production trim

`make production` (outside CI) runs the production sequence of `model/production.py` on the model's parts at
tt, slow and fast, four fixed-seed samples each, built from the block parameters that `make sweep-level`
recorded under `build/sweeps`. The sequence sees a part only through its readings: a
five-reading binary search over TRIM with the tone off, a sixth reading on the other side of mid-scale, the
nearer of the two codes kept, then the 100 and 186 mV calibration tones (each the mean of 8 windows) and three
tap tones whose levels it is not told. Every part gets `build/production/<corner>_<sample>.json`, written
whole or not at all, and `summary.txt` lists them. A part whose search ends at code 0 or 31, or whose
readings are missing, short, out of range or not whole counts, is listed as failed and gets no file.

| Field | Meaning |
|---|---|
| `trim_code` | kept TRIM code |
| `search` | the five (code, reading) pairs of the search |
| `neighbours` | the two codes either side of mid-scale, with their residuals in counts and in LSB of their own step |
| `low`, `high` | R1 and R2, means of `low_windows` and `high_windows` |
| `gain`, `offset` | G in counts per volt and O in counts |
| `conversion_gain` | G as a conversion gain in V/V |
| `tap_readings`, `estimates` | the three tap readings and their amplitudes in V |
| `check` | the true levels, each estimate's error in dB and the worst |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `rf_switch`, `limiter`, `mixer`, `lpf`, `trim_dac`, `bias`, `ota`, `cmfb`, `sc_integrator`, `comparator`, `clock_phases` |
| `spice/` | the levels above them: `det_core.spice`, `modulator.spice`, `emetrim.spice` |
| `benches/` | one ngspice deck a bench, and the Python measurements that some benches run after ngspice |
| `model/` | the Python model of the detector (`part.py` and one file a group of terms), the calibration arithmetic and the sweeps |
| `rtl/`, `tb/`, `flow/` | the decimator, its testbench, and its OpenROAD-flow-scripts configuration and script |
| `layout/` | the Magic Tcl script that draws `det_core`, and the KLayout step that adds the rppd marker |
| `signoff/` | the two configurations, the locked limits copies, the pending list, and `studies/` outside CI |
| `tests/` | tests of the measurements (`cases/`, `fixtures/`, `faults/`) |
| `doc/` | datasheet, design review, failure notes |
