* Emetrim detector core bench: conversion gain of the core alone at 100 mV through the test arm

.param amp=0

* supplies, references, bench bias current into IB
vdd vdd 0 {vdd}
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1
iib vdd ib 20u
vsel sel 0 {vdd}
ven en 0 {vdd}

* tone on TEST from a 50 ohm source, tap terminated
vtone src 0 dc 0 sin(0 {amp} 2.4g 0 0 0)
rsrc src test 50
rtap tap 0 50

xdut tap test sel en ib vrefp vrefn outp outn vdd 0 det_core

* modulator sampling capacitors as load
xcsp outp 0 cap_cmim w=13e-6 l=13e-6 m=1
xcsn outn 0 cap_cmim w=13e-6 l=13e-6 m=1

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.rfin) v(xdut.ifp) v(xdut.ifn)

.control
set num_threads=1

* tone off with a coarse step, then 100 mV at a tenth of an RF period
* The filter's differential time constant is at most 0.12 us (slow), so the window opens after
* more than 12 of them, at 1.5 us. Both window ends fall on whole RF periods.
foreach level 0 0.1
  alterparam amp=$level
  reset
  if $level = 0
    tran 1n 1.7u
  else
    tran 0.04n 1.7u 0 0.04n
  end
  meas tran vp avg v(outp) from=1.5u to=1.7u
  meas tran vn avg v(outn) from=1.5u to=1.7u
  meas tran vrf avg v(xdut.rfin) from=1.5u to=1.7u
  meas tran vifp avg v(xdut.ifp) from=1.5u to=1.7u
  meas tran vifn avg v(xdut.ifn) from=1.5u to=1.7u
  let vdiff = vp - vn
  let cm = (vifp + vifn) / 2
  if $level = 0
    set off = "$&vdiff"
    echo "rfin_dc_off_v = $&vrf"
    echo "if_cm_off_v = $&cm"
    echo "vdiff_off_v = $&vdiff"
  else
    echo "rfin_dc_on_v = $&vrf"
    echo "if_cm_on_v = $&cm"
    echo "vdiff_on_v = $&vdiff"
    let gain = (vdiff - $off) / $level
    echo "conversion_gain = $&gain"
  end
end
.endc

.end
