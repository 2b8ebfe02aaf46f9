* tailloop: loop gain of the tail's PTAT reference by Tian's two-injection method
.param supply={vdd}
.include $ROOT/netlist/vco_tail.spice

* THE BIAS BLOCK, its loop broken between the amplifier's output and XMx's gate
* pg carries the 92 pF filter inside the block. The sinks' gates add about 13 pF there, past
* 170 kohm and outside the loop, so the block is run without them.
Xbias vreg 0 amp gx pg vcas vco_tail_bias
Vreg vreg_src 0 1.4
Rreg vreg_src vreg 0.2
Vdd vdd 0 {supply}

* LOOP PROBE
vprobe amp gx dc 0 ac 1
iprobe 0 amp dc 0 ac 0

.control
set num_threads=1
save amp gx vprobe#branch
op
ac dec 20 10 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 10g

* TIAN'S FORMULA
let d = 2*(ac1.i(vprobe)*ac2.v(amp) - ac1.v(amp)*ac2.i(vprobe)) + ac1.v(amp) + ac2.i(vprobe)
let t = -1/(1 - 1/d)
let loop_db = db(t)
let loop_ph = 180/pi*cph(t)

* MARGINS
* The first crossings of unity gain and of -180 degrees are interpolated in log frequency. Where the
* phase never reaches -180 degrees, the gain margin is the one at the last point (10 GHz).
let n = length(frequency)
let pm_deg = -999
let ugf = -1
let gm_db = -loop_db[n-1]
let found_unity = 0
let found_phase = 0
let k = 1
while k < n
  let f0 = real(frequency[k-1])
  let f1 = real(frequency[k])
  if found_unity eq 0 and loop_db[k-1] ge 0 and loop_db[k] lt 0
    let found_unity = 1
    let w = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
    let ugf = f0*(f1/f0)^w
    let pm_deg = 180 + loop_ph[k-1] + w*(loop_ph[k] - loop_ph[k-1])
  end
  if found_phase eq 0 and loop_ph[k-1] gt -180 and loop_ph[k] le -180
    let found_phase = 1
    let w = (loop_ph[k-1] + 180)/(loop_ph[k-1] - loop_ph[k])
    let gm_db = -(loop_db[k-1] + w*(loop_db[k] - loop_db[k-1]))
  end
  let k = k + 1
end
let dc_db = loop_db[0]
if ugf gt 0
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm_deg"
  echo "gm_db = $&gm_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&dc_db"
  if found_phase eq 0
    echo "phase stays above -180 degrees, the gain margin is taken at 10 GHz"
  end
else
  echo "error: loop gain never crosses unity"
end
.endc
.end
