Emetrim integrator loop: differential and common-mode loop gains with the switches held in each clock phase

.param tian=0 phase=2

* supply, bias and reference
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IBIAS vddb ib dc 20u
VREFP vrefp 0 0.30
VREFN vrefn 0 0.10
VIP inp 0 0.2
VIN inn 0 0.2
VEN en 0 {vdd}

* switches held in phase 1 (sampling) or phase 2 (integrating, decision 1)
VP1 p1 0 {phase == 1 ? vdd : 0}
VP1E p1e 0 {phase == 1 ? vdd : 0}
VP1B p1b 0 {phase == 1 ? 0 : vdd}
VP2E p2e 0 {phase == 2 ? vdd : 0}
VP2P p2p 0 {phase == 2 ? vdd : 0}
VP2N p2n 0 0
VP2B p2b 0 {phase == 2 ? 0 : vdd}

xint inp inn vrefp vrefn p1 p1e p2e p2p p2n sump sumn intp intn 0 sc_integrator
xota gn gp intp intn cmg vbt ib en vdd 0 ota
xcmfb intp intn ctrl vbt p1b p2b vdd 0 cmfb

* comparator input as the integrator load
xcmp intp intn 0 en d dout vdd 0 comparator

* Tian probes: voltage injection in the first run, current injection in the second.
* The OTA gates are on the plus side of each voltage source.
VTP gp sump dc 0 ac {1-tian}
ITP 0 gp dc 0 ac {tian}
VTN gn sumn dc 0 ac {tian-1}
ITN 0 gn dc 0 ac {-tian}
VTC cmg ctrl dc 0 ac {1-tian}
ITC 0 cmg dc 0 ac {tian}

* DC paths for the nodes that only capacitors reach; open at every frequency of interest
VCM cm 0 0.2
LSP sump cm 1e12
LSN sumn cm 1e12
ECM cmdc 0 vol='v(vbt) + (v(intp)+v(intn))/2 - vdd/2'
LCM ctrl cmdc 1e12

.control
* The 1e12 H loop breakers stall a transient, so the current comes from the operating point.
op
let ota_current_ua = -1e6*i(VDD)
echo "ota_current_ua = $&ota_current_ua"

* integrating phase
ac dec 20 10 10g
let vd1 = (v(gp)-v(gn))/2
let id1 = (i(VTP)-i(VTN))/2
let vc1 = v(cmg)
let ic1 = i(VTC)
let gain = (v(intp)-v(intn))/(v(gn)-v(gp))
alterparam tian=1
reset
ac dec 20 10 10g
let vd2 = (v(gp)-v(gn))/2
let id2 = (i(VTP)-i(VTN))/2
let vc2 = v(cmg)
let ic2 = i(VTC)
let tdiff = -1/(1-1/(2*(ac1.id1*vd2-ac1.vd1*id2)+ac1.vd1+id2))
let tcm = -1/(1-1/(2*(ac1.ic1*vc2-ac1.vc1*ic2)+ac1.vc1+ic2))
let gaindb = db(ac1.gain)
let tdiffdb = db(tdiff)
let tcmdb = db(tcm)
let tdiffph = 180/pi*ph(tdiff)
let tcmph = 180/pi*ph(tcm)
meas ac dc_gain_db find gaindb at=10
meas ac gbw_hz when gaindb=0 fall=1
meas ac fc2_diff when tdiffdb=0 fall=1
meas ac ph2_diff find tdiffph when tdiffdb=0 fall=1
meas ac fc2_cm when tcmdb=0 fall=1
meas ac ph2_cm find tcmph when tcmdb=0 fall=1

* sampling phase
alterparam phase=1
alterparam tian=0
reset
ac dec 20 10 10g
let vd1 = (v(gp)-v(gn))/2
let id1 = (i(VTP)-i(VTN))/2
let vc1 = v(cmg)
let ic1 = i(VTC)
alterparam tian=1
reset
ac dec 20 10 10g
let vd2 = (v(gp)-v(gn))/2
let id2 = (i(VTP)-i(VTN))/2
let vc2 = v(cmg)
let ic2 = i(VTC)
let tdiff = -1/(1-1/(2*(ac3.id1*vd2-ac3.vd1*id2)+ac3.vd1+id2))
let tcm = -1/(1-1/(2*(ac3.ic1*vc2-ac3.vc1*ic2)+ac3.vc1+ic2))
let tdiffdb = db(tdiff)
let tcmdb = db(tcm)
let tdiffph = 180/pi*ph(tdiff)
let tcmph = 180/pi*ph(tcm)
meas ac fc1_diff when tdiffdb=0 fall=1
meas ac ph1_diff find tdiffph when tdiffdb=0 fall=1
meas ac fc1_cm when tcmdb=0 fall=1
meas ac ph1_cm find tcmph when tcmdb=0 fall=1

* each row takes the lower of the two phases
let gbw_mhz = ac2.gbw_hz/1e6
let crossover_phase2_mhz = ac2.fc2_diff/1e6
let crossover_phase1_mhz = fc1_diff/1e6
let cm_crossover_phase2_mhz = ac2.fc2_cm/1e6
let cm_crossover_phase1_mhz = fc1_cm/1e6
let phase_margin_phase2_deg = 180 + ac2.ph2_diff
let phase_margin_phase1_deg = 180 + ph1_diff
let cm_phase_margin_phase2_deg = 180 + ac2.ph2_cm
let cm_phase_margin_phase1_deg = 180 + ph1_cm
let phase_margin_deg = min(phase_margin_phase1_deg, phase_margin_phase2_deg)
let cm_phase_margin_deg = min(cm_phase_margin_phase1_deg, cm_phase_margin_phase2_deg)
echo "dc_gain_db = $&ac2.dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "crossover_phase2_mhz = $&crossover_phase2_mhz"
echo "crossover_phase1_mhz = $&crossover_phase1_mhz"
echo "phase_margin_phase2_deg = $&phase_margin_phase2_deg"
echo "phase_margin_phase1_deg = $&phase_margin_phase1_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_crossover_phase2_mhz = $&cm_crossover_phase2_mhz"
echo "cm_crossover_phase1_mhz = $&cm_crossover_phase1_mhz"
echo "cm_phase_margin_phase2_deg = $&cm_phase_margin_phase2_deg"
echo "cm_phase_margin_phase1_deg = $&cm_phase_margin_phase1_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
