* pushing: frequency at vdd 1.62 V, the corner's own supply and 1.98 V, vtune 0.7 V
.param supply_low={1.62 + 0} supply_corner={vdd} supply_high={1.98 + 0} level=0
.param supply={level == 0 ? supply_low : (level == 1 ? supply_corner : supply_high)}
.param ripple=0 vtune_v=0.7 code={band} en_init={supply} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn)
let f = vector(6)
let found = 0
let run = 0

* 2 PS STEPS, THEN THE HALF-STEP RERUN
foreach step 2p 1p
  foreach level 0 1 2
    alterparam level = $level
    reset
    tran $step 40n 0 $step
    let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
    meas tran t0 when tank=0 rise=1 td=30n
    meas tran t20 when tank=0 rise=21 td=30n
    if t20 > t0
      let const.f[const.run] = 20 / (t20 - t0)
      let const.found = const.found + 1
    end
    let const.run = const.run + 1
    destroy all
  end
end

* MOVEMENT OVER THE SUPPLY RANGE, LARGEST MINUS SMALLEST
if found = 6
  let f_low_ghz = f[0] / 1e9
  let f_corner_ghz = f[1] / 1e9
  let f_high_ghz = f[2] / 1e9
  let df_mhz = (vecmax(f[0,2]) - vecmin(f[0,2])) / 1e6
  let df_half_mhz = (vecmax(f[3,5]) - vecmin(f[3,5])) / 1e6
  let step_error_mhz = df_half_mhz - df_mhz
  echo "f_low_ghz = $&f_low_ghz"
  echo "f_corner_ghz = $&f_corner_ghz"
  echo "f_high_ghz = $&f_high_ghz"
  echo "df_mhz = $&df_mhz"
  echo "df_half_mhz = $&df_half_mhz"
  echo "step_error_mhz = $&step_error_mhz"
end
.endc
.end
