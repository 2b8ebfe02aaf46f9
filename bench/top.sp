* top: whole IP at vtune 0.7 V on the corner's band
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.csparam corner_supply={vdd}
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(clk) v(vdd)

* FREQUENCY AND SWING, 2 ps steps
* The output rails settle with a 50 ns time constant once the tank runs, so the window starts at 150 ns.
tran 2p 160n 0 2p
let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
meas tran t0 when tank=0 rise=1 td=150n
meas tran t20 when tank=0 rise=21 td=150n
meas tran clk_max max v(clk) from=150n to=160n
meas tran clk_min min v(clk) from=150n to=160n
meas tran amp max v(xdut.xopen.tp) from=150n to=160n
meas tran supply avg v(vdd) from=150n to=160n
if t20 > t0
  let f_ghz = 20 / (t20 - t0) / 1e9

* settled levels, read a quarter period after each of five rising and falling crossings, which
* leaves out the driver's overshoot
  let half = (clk_max + clk_min) / 2
  let quarter = (t20 - t0) / 80
  let high_sum = 0
  let low_sum = 0
  let levels = 0
  let k = 1
  while k <= 5
    let up = -1
    let down = -1
    let level_high = -1
    let level_low = 1e3
    meas tran up when v(clk)=$&half rise=$&k td=150n
    meas tran down when v(clk)=$&half fall=$&k td=150n
    let at_high = up + quarter
    let at_low = down + quarter
    meas tran level_high find v(clk) at=$&at_high
    meas tran level_low find v(clk) at=$&at_low
    if up > 0 and down > 0 and level_high > level_low
      let high_sum = high_sum + level_high
      let low_sum = low_sum + level_low
      let levels = levels + 1
    end
    let k = k + 1
  end
  echo "f_ghz = $&f_ghz"
  if levels = 5
    let swing_pct = 100 * (high_sum - low_sum) / 5 / supply
    echo "swing_pct = $&swing_pct"
  end
  echo "amp_v = $&amp"
end

* HALF-STEP RERUN
* One case of the bench is rerun at 1 ps, at the typical supply, to show that the step does not
* move the frequency. Both runs are read from 30 ns, where the tank has long settled, so the 1 ps
* run stops at 45 ns. At every corner and to 160 ns it doubled the bench's time.
let measured = 0
if t20 > t0
  let measured = 1
end
if corner_supply = 1.8 and measured = 1
  meas tran e0 when tank=0 rise=1 td=30n
  meas tran e20 when tank=0 rise=21 td=30n
  let f_early = 20 / (e20 - e0) / 1e9
  tran 1p 45n 0 1p
  let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
  meas tran h0 when tank=0 rise=1 td=30n
  meas tran h20 when tank=0 rise=21 td=30n
  if h20 > h0
    let f_half = 20 / (h20 - h0) / 1e9
    let df_half_mhz = 1000 * (tran1.f_early - f_half)
    echo "f_half_ghz = $&f_half"
    echo "df_half_mhz = $&df_half_mhz"
  end
end
.endc
.end
