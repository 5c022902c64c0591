* Emetrim limiter transfer: third-stage output and LO phase against tone level, outside CI

.include spice/det_core.spice

.param amp=0.05

* supplies, reference, bias
vdd vdd 0 {vdd}
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1
iib vdd ib 20u
vsel sel 0 {vdd}
ven en 0 {vdd}

* tone on TEST, tap terminated
vtone src 0 dc 0 sin(0 {amp} 2.4g 0 0 0)
rsrc src test 50
rtap tap 0 50

xcore tap test sel en ib vrefp vrefn outp outn vdd 0 det_core

* modulator sampling capacitors as load
xcsp outp 0 cap_cmim w=13e-6 l=13e-6 m=1
xcsn outn 0 cap_cmim w=13e-6 l=13e-6 m=1

.option method=gear reltol=1e-4
.save v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n) v(xcore.xmix.rfp)

.control
set num_threads=1
let period = 1/2.4e9
let wstart = 30e-9 - 4*period

* one run a level, read over the last four periods as in the limiter bench
foreach millivolts 2 5 10 20 35 50 100 180 250
  let level = $millivolts / 1000
  alterparam amp = $&level
  reset
  tran 5.208333p 30n 0 10p
  linearize v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n) v(xcore.xmix.rfp)

  let window = time ge wstart
  let count = mean(window)
  let norm = 2 / count
  let wcos = cos(2*pi*2.4e9*time) * window * norm
  let wsin = sin(2*pi*2.4e9*time) * window * norm
  let o3diff = v(xcore.xlim.o3p) - v(xcore.xlim.o3n)
  let lodiff = v(xcore.lon) - v(xcore.lop)
  let o3 = mag(mean(o3diff * wcos) - j(mean(o3diff * wsin)))
  let inamp = mag(mean(v(xcore.rfin) * wcos) - j(mean(v(xcore.rfin) * wsin)))
  let theta_lo = ph(mean(lodiff * wcos) - j(mean(lodiff * wsin))) * 180 / pi
  let theta_rf = ph(mean(v(xcore.xmix.rfp) * wcos) - j(mean(v(xcore.xmix.rfp) * wsin))) * 180 / pi
  let phi = theta_lo - theta_rf
  let phi = phi - 360 * floor((phi + 180) / 360)
  echo "rfin_v_$millivolts = $&inamp"
  echo "o3_v_$millivolts = $&o3"
  echo "phase_deg_$millivolts = $&phi"
end
.endc

.end
