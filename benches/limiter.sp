* Emetrim limiter bench: limiting, gain, AM-PM, LO levels, rest state and switch margins in the detector core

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
vtone src 0 dc 0 sin(0 {amp} 2.4g 0 0 0) ac 1
rsrc src test 50
rtap tap 0 50

xcore tap test sel en ib vrefp vrefn outp outn vdd 0 det_core

* modulator sampling capacitors as load
xcsp outp 0 cap_cmim w=13e-6 l=13e-6 m=1
xcsn outn 0 cap_cmim w=13e-6 l=13e-6 m=1

* Vth replicas of the rf_switch series device and of a mixer switch, biased in the DC sweep only.
* Vth is read as the gate voltage that gives 100 nA x W/L with 50 mV across the channel, at
* source levels of 0 and 0.4 V, and is taken as linear in the source level in between.
vgr gr 0 0
vss0 ss0 0 0
vds0 ds0 0 0.05
vss4 ss4 0 0.4
vds4 ds4 0 0.45
vsm0 sm0 0 0
vdm0 dm0 0 0.05
vsm4 sm4 0 0.4
vdm4 dm4 0 0.45
xrs0 ds0 gr ss0 0 sg13_lv_nmos w=48u l=0.13u ng=8
xrs4 ds4 gr ss4 0 sg13_lv_nmos w=48u l=0.13u ng=8
xrm0 dm0 gr sm0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xrm4 dm4 gr sm4 0 sg13_lv_nmos w=2u l=0.13u ng=1

.option method=gear reltol=1e-4
.save v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n)
+ v(xcore.xlim.apn) v(xcore.xlim.ann)
+ v(xcore.xmix.rfp) v(xcore.xmix.rfm) v(xcore.ifp) v(xcore.ifn)
+ v(xcore.xsw.gate_b) v(xcore.xsw.arm_b) v(vdd) i(vds0) i(vds4) i(vdm0) i(vdm4) i(vdd)

.control
set num_threads=1
let period = 1/2.4e9
* The window is the last four periods of 30 ns. With the drawn core's loads the tone detector that
* opens the LO's footer and header was still rising at 10 ns at slow and 125 C, and in the macro
* each tone is held for microseconds.
let wstart = 30e-9 - 4*period

* threshold of each switch against source level
dc vgr 0 1.2 1m
let is0 = -i(vds0)
let is4 = -i(vds4)
let im0 = -i(vdm0)
let im4 = -i(vdm4)
meas dc vgate_switch_0 when is0=36.9e-6
meas dc vgate_switch_4 when is4=36.9e-6
meas dc vgate_mixer_0 when im0=1.54e-6
meas dc vgate_mixer_4 when im4=1.54e-6
set vts0 = "$&vgate_switch_0"
let slope = (vgate_switch_4 - 0.4 - vgate_switch_0) / 0.4
set vtss = "$&slope"
set vtm0 = "$&vgate_mixer_0"
let slope = (vgate_mixer_4 - 0.4 - vgate_mixer_0) / 0.4
set vtms = "$&slope"

* small-signal gain, limiter input to third stage
ac lin 1 2.4g 2.4g
let gain = mag(v(xcore.xlim.o3p) - v(xcore.xlim.o3n)) / mag(v(xcore.rfin))
let gain_db = db(gain)
echo "gain_db = $&gain_db"

* rest state with the tone off, then the two tone levels
foreach level 0 0.05 0.25
  alterparam amp=$level
  reset
  tran 5.208333p 30n 0 10p
  linearize v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n) v(xcore.xlim.apn) v(xcore.xlim.ann) v(xcore.xmix.rfp) v(xcore.xmix.rfm) v(xcore.ifp) v(xcore.ifn) v(xcore.xsw.gate_b) v(xcore.xsw.arm_b) v(vdd) i(vdd)

  * The linearized step is exactly 1/80 of a period, so the window holds four whole periods.
  let window = time ge wstart
  let count = mean(window)
  let rfin_dc = mean(v(xcore.rfin) * window) / count
  let supply = -mean(i(vdd) * window) / count * 1e3
  let vmax = mean(v(vdd))

  * LO levels: the lower of the two lines' highs and the higher of their lows
  let lon_w = v(xcore.lon) * window
  let lop_w = v(xcore.lop) * window
  let lon_l = v(xcore.lon) * window + 9 * (1 - window)
  let lop_l = v(xcore.lop) * window + 9 * (1 - window)
  let lo_high = vecmax(lon_w)
  let other = vecmax(lop_w)
  if other < lo_high
    let lo_high = other
  end
  let lo_low = vecmin(lon_l)
  let other = vecmin(lop_l)
  if other > lo_low
    let lo_low = other
  end

  if $level = 0
    let lon_off = mean(lon_w) / count
    let lop_off = mean(lop_w) / count
    echo "rfin_dc_off_v = $&rfin_dc"
    echo "lo_off_lon_v = $&lon_off"
    echo "lo_off_lop_v = $&lop_off"
    echo "limiter_current_off_ma = $&supply"
  else
    * fundamentals over the window, cos(wt + theta) convention
    let norm = 2 / count
    let wcos = cos(2*pi*2.4e9*time) * window * norm
    let wsin = sin(2*pi*2.4e9*time) * window * norm
    let o3diff = v(xcore.xlim.o3p) - v(xcore.xlim.o3n)
    let lodiff = v(xcore.lon) - v(xcore.lop)
    let o3 = mag(mean(o3diff * wcos) - j(mean(o3diff * wsin)))
    let theta_in = ph(mean(v(xcore.rfin) * wcos) - j(mean(v(xcore.rfin) * wsin))) * 180 / pi
    let theta_lo = ph(mean(lodiff * wcos) - j(mean(lodiff * wsin))) * 180 / pi
    let theta_rf = ph(mean(v(xcore.xmix.rfp) * wcos) - j(mean(v(xcore.xmix.rfp) * wsin))) * 180 / pi
    let inamp = mag(mean(v(xcore.rfin) * wcos) - j(mean(v(xcore.rfin) * wsin)))
    let rfamp = mag(mean(v(xcore.xmix.rfp) * wcos) - j(mean(v(xcore.xmix.rfp) * wsin)))

    * LO delay after the limiter input, and LO phase against RF+
    * LON drives the RF+ to IFP switch, so the LO is taken as LON - LOP. The delay is
    * folded into 0.5 to 1.5 periods, which keeps every corner on the same branch.
    let lag = theta_in - theta_lo
    let lag = lag - 360 * floor((lag - 180) / 360)
    let delay = lag / 360 * period * 1e12
    let phi = theta_lo - theta_rf
    let phi = phi - 360 * floor((phi + 180) / 360)

    * Duty cycle of each LO line from its interpolated mid-supply crossings over one whole
    * period of the window; counting samples above mid-supply moved in steps of 1/80.
    let vhalf = vmax / 2
    meas tran lon_up when v(xcore.lon)=$&vhalf rise=1 from=$&wstart
    meas tran lon_down when v(xcore.lon)=$&vhalf fall=1 from=$&lon_up
    meas tran lon_next when v(xcore.lon)=$&vhalf rise=2 from=$&wstart
    meas tran lop_up when v(xcore.lop)=$&vhalf rise=1 from=$&wstart
    meas tran lop_down when v(xcore.lop)=$&vhalf fall=1 from=$&lop_up
    meas tran lop_next when v(xcore.lop)=$&vhalf rise=2 from=$&wstart
    let lon_duty = (lon_down - lon_up) / (lon_next - lon_up)
    let lop_duty = (lop_down - lop_up) / (lop_next - lop_up)

    * driver input amplitude
    let drive = mag(mean(v(xcore.xlim.apn) * wcos) - j(mean(v(xcore.xlim.apn) * wsin)))
    let drive_n = mag(mean(v(xcore.xlim.ann) * wcos) - j(mean(v(xcore.xlim.ann) * wsin)))
  end

  if $level = 0.05
    set o3_50 = "$&o3"
    set delay_50 = "$&delay"
    echo "rfin_dc_50_v = $&rfin_dc"
    echo "delay_50_ps = $&delay"
    echo "o3_fundamental_50_v = $&o3"
    echo "phase_50_deg = $&phi"
    echo "lo_high_50_v = $&lo_high"
    echo "lo_low_50_v = $&lo_low"
    echo "lo_duty_lon_50 = $&lon_duty"
    echo "lo_duty_lop_50 = $&lop_duty"

    * Cost of the rest-state offset left at the driver inputs while the tone is on: an offset
    * Voff against a drive of amplitude A moves each edge by asin(Voff/A) and scales the LO
    * fundamental by cos(asin(Voff/A)). The measured duty cycle of the worse line gives the
    * whole duty-cycle cost, sin(pi D) against a square wave.
    let voff = (v(xcore.xlim.ann) - v(xcore.xlim.apn)) * window
    let voff = abs(mean(voff) / count / 2)
    if drive_n < drive
      let drive = drive_n
    end
    let cost = -10 * log10(1 - (voff / drive)^2)
    let duty_lon = sin(pi * lon_duty)
    let duty_lop = sin(pi * lop_duty)
    if duty_lop < duty_lon
      let duty_lon = duty_lop
    end
    let duty_cost = -20 * log10(duty_lon)
    echo "driver_drive_50_v = $&drive"
    echo "driver_offset_v = $&voff"
    echo "lo_offset_cost_50_db = $&cost"
    echo "lo_duty_cost_50_db = $&duty_cost"
  end

  if $level = 0.25
    set o3_250 = "$&o3"
    set delay_250 = "$&delay"
    echo "rfin_dc_250_v = $&rfin_dc"
    echo "delay_250_ps = $&delay"
    echo "o3_fundamental_250_v = $&o3"
    echo "phase_deg = $&phi"
    echo "lo_high_250_v = $&lo_high"
    echo "lo_low_250_v = $&lo_low"
    let k = rfamp / inamp
    echo "network_k = $&k"
    echo "limiter_current_ma = $&supply"

    * Samples outside the window, or outside a switch's own phase, are set to 9 V so that
    * vecmin skips them.
    * rf_switch arm B conducts, channel taken at its higher terminal
    let vhigh = (v(xcore.xsw.arm_b) + v(xcore.rfin)) / 2 + abs(v(xcore.xsw.arm_b) - v(xcore.rfin)) / 2
    let vov = v(xcore.xsw.gate_b) - vhigh - ($vts0 + $vtss * vhigh)
    let vov = vov * window + 9 * (1 - window)
    let vov_min = vecmin(vov)
    echo "switch_vov_min = $&vov_min"

    * mixer ring: margins over Vgs - Vth >= 0.15 V at the crest when on (channel at the higher
    * terminal) and Vgs <= Vth - 0.1 V at the trough when off (lower terminal); positive passes
    foreach unit 1 2 3 4
      if $unit = 1
        let va = v(xcore.xmix.rfp)
        let vb = v(xcore.ifp)
        let vg = v(xcore.lon)
      end
      if $unit = 2
        let va = v(xcore.xmix.rfm)
        let vb = v(xcore.ifn)
        let vg = v(xcore.lon)
      end
      if $unit = 3
        let va = v(xcore.xmix.rfp)
        let vb = v(xcore.ifn)
        let vg = v(xcore.lop)
      end
      if $unit = 4
        let va = v(xcore.xmix.rfm)
        let vb = v(xcore.ifp)
        let vg = v(xcore.lop)
      end
      let vhigh = (va + vb) / 2 + abs(va - vb) / 2
      let vlow = (va + vb) / 2 - abs(va - vb) / 2
      let on = window * (vg gt 0.8 * vmax)
      let off = window * (vg lt 0.2 * vmax)
      let crest = vg - vhigh - ($vtm0 + $vtms * vhigh) - 0.15
      let trough = ($vtm0 + $vtms * vlow) - 0.1 - (vg - vlow)
      let crest = crest * on + 9 * (1 - on)
      let trough = trough * off + 9 * (1 - off)
      let crest_min = vecmin(crest)
      let trough_min = vecmin(trough)
      echo "mixer_crest_margin_$unit = $&crest_min"
      echo "mixer_trough_margin_$unit = $&trough_min"
    end
  end
end

* limiting and AM-PM between 50 and 250 mV
let loss = 20 * log10($o3_250 / $o3_50)
echo "limiting_loss_db = $&loss"
let change = abs($delay_250 - $delay_50)
echo "delay_change_ps = $&change"
let change = change * 1e-12 * 2.4e9 * 360
echo "am_pm_deg = $&change"
quit
.endc
.end
