* regloop: regulator loop gain by Tian's two-injection method, core enabled and disabled
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk vreg vsense vdd dibcolpittsvco_open
Cload clk 0 50f

* LOOP PROBE
* The loop is broken between the force and sense pins. vprobe carries the
* voltage injection and iprobe the current injection into the force side.
vprobe vreg vsense dc 0 ac 1
iprobe 0 vreg dc 0 ac 0

.control
set num_threads=1
save vreg vdd vprobe#branch

* CORE ENABLED
ac dec 20 10 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 10g

* CORE DISABLED
alterparam en_init = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 10g

* TIAN'S FORMULA
setplot ac2
let d_on = 2*(ac1.i(vprobe)*ac2.v(vreg) - ac1.v(vreg)*ac2.i(vprobe)) + ac1.v(vreg) + ac2.i(vprobe)
let t_on = -1/(1 - 1/d_on)
let d_off = 2*(ac3.i(vprobe)*ac4.v(vreg) - ac3.v(vreg)*ac4.i(vprobe)) + ac3.v(vreg) + ac4.i(vprobe)
let t_off = -1/(1 - 1/d_off)

* MARGINS
* The first crossings of unity gain and of -180 degrees are interpolated in
* log frequency. Where the phase never reaches -180 degrees, the gain margin
* is the one at the last point (10 GHz), far above the unity-gain frequency.
let n = length(frequency)
let pm = vector(2)
let gm = vector(2)
let ugf = vector(2)
let crossed = vector(2)
let state = 0
while state < 2
  if state eq 0
    let loop = t_on
  else
    let loop = t_off
  end
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let pm[state] = -999
  let ugf[state] = -1
  let gm[state] = -loop_db[n-1]
  let crossed[state] = 0
  let found_unity = 0
  let found_phase = 0
  let k = 1
  while k < n
    let f0 = real(frequency[k-1])
    let f1 = real(frequency[k])
    if found_unity eq 0 and loop_db[k-1] ge 0 and loop_db[k] lt 0
      let found_unity = 1
      let w = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
      let ugf[state] = f0*(f1/f0)^w
      let pm[state] = 180 + loop_ph[k-1] + w*(loop_ph[k] - loop_ph[k-1])
    end
    if found_phase eq 0 and loop_ph[k-1] gt -180 and loop_ph[k] le -180
      let found_phase = 1
      let w = (loop_ph[k-1] + 180)/(loop_ph[k-1] - loop_ph[k])
      let gm[state] = -(loop_db[k-1] + w*(loop_db[k] - loop_db[k-1]))
      let crossed[state] = 1
    end
    let k = k + 1
  end
  let state = state + 1
end

* FIGURES
if ugf[0] gt 0 and ugf[1] gt 0
  let pm_deg = vecmin(pm)
  let gm_db = vecmin(gm)
  let pm_on_deg = pm[0]
  let pm_off_deg = pm[1]
  let gm_on_db = gm[0]
  let gm_off_db = gm[1]
  let ugf_on_mhz = ugf[0]/1e6
  let ugf_off_mhz = ugf[1]/1e6
  echo "pm_deg = $&pm_deg"
  echo "gm_db = $&gm_db"
  echo "pm_on_deg = $&pm_on_deg"
  echo "pm_off_deg = $&pm_off_deg"
  echo "gm_on_db = $&gm_on_db"
  echo "gm_off_db = $&gm_off_db"
  echo "ugf_on_mhz = $&ugf_on_mhz"
  echo "ugf_off_mhz = $&ugf_off_mhz"
  if crossed[0] eq 0 or crossed[1] eq 0
    echo "phase stays above -180 degrees in one state, its gain margin is taken at 10 GHz"
  end
else
  echo "error: loop gain never crosses unity"
end

* LOOP GAIN, for the datasheet
let on_db = db(t_on)
let on_deg = 180/pi*cph(t_on)
let off_db = db(t_off)
let off_deg = 180/pi*cph(t_off)
set wr_singlescale
set wr_vecnames
wrdata loop.txt on_db on_deg off_db off_deg
.endc
.end
