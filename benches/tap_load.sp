* tap_load: admittance at TAP, off-arm isolation and Ron of rf_switch
.include spice/det_core.spice

.param sel=0

* supply, reference and static controls
VDD vdd 0 {vdd}
VREFP vrefp 0 0.3
VREFN vrefn 0 0.1
VEN en_drive 0 {vdd}
REN en_drive en 1k
VSEL sel_drive 0 {sel*vdd}
RSEL sel_drive sel 1k

* tone sources with their 50 ohm
VTAP tap_source 0 dc 0 ac 1
RTAP tap_source tap 50
VTEST test_source 0 dc 0 ac 0
RTEST test_source test 50

* the switch loaded by the rest of the detector core
IB vdd ib dc 20u
XCORE tap test sel en ib vrefp vrefn outp outn vdd 0 det_core

.control
let omega = 2*pi*2.4e9

* TAP arm selected
alterparam sel=0
reset
ac lin 1 2.4e9 2.4e9
let y_tap = (v(tap_source) - v(tap)) / 50 / v(tap)
let c_tap_sel = imag(y_tap) / omega * 1e15
let rfin_on = mag(v(xcore.rfin))
set c_tap_sel = $&c_tap_sel
set rfin_on = $&rfin_on
* Ron is read at 10 MHz, where the arm node's own capacitance takes under 4 % of the
* arm current. At 2.4 GHz the same reading comes out about 12 % low.
ac lin 1 10e6 10e6
let ron_a = real((v(xcore.xsw.arm_a) - v(xcore.rfin)) / ((v(tap_source) - v(tap)) / 50))
set ron_a = $&ron_a

* TEST arm selected, TAP arm off
alterparam sel=1
reset
ac lin 1 2.4e9 2.4e9
let y_test = (v(tap_source) - v(tap)) / 50 / v(tap)
let c_test_sel = imag(y_test) / omega * 1e15
set c_test_sel = $&c_test_sel
let rfin_off = mag(v(xcore.rfin))
set rfin_off = $&rfin_off

* same arm check from the TEST side
alter vtap acmag=0
alter vtest acmag=1
ac lin 1 10e6 10e6
let ron_b = real((v(xcore.xsw.arm_b) - v(xcore.rfin)) / ((v(test_source) - v(test)) / 50))
set ron_b = $&ron_b

* tap arm against test arm, each selected and driven from its own 50 ohm source
ac lin 1 2.4e9 2.4e9
let rfin_test = mag(v(xcore.rfin))
let arm_gain = 20 * log10($rfin_on / rfin_test)

* isolation against the selected path from the same source
let isolation = 20 * log10($rfin_on / $rfin_off)

let c_max = $c_tap_sel
let c_test = $c_test_sel
if c_test > c_max
  let c_max = c_test
end

echo "capacitance_tap_sel_ff = $c_tap_sel"
echo "capacitance_test_sel_ff = $c_test_sel"
echo "capacitance_ff = $&c_max"
echo "isolation_db = $&isolation"
echo "ron_ohm = $ron_a"
echo "ron_test_ohm = $ron_b"
echo "arm_gain_ratio_db = $&arm_gain"
.endc

.end
