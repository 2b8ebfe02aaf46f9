* duty: clock duty cycle into 50 fF over 20 cycles
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(clk) v(vdd)
* The output rails settle with a 50 ns time constant once the tank runs, so the window starts at 150 ns.
* Duty is a ratio of edge times, not a frequency, so the step is 12 ps. Against 2 ps an 8 ps run
* read within 0.015 points at ss_cold and ff_hot, and 12 ps within 0.03 points of 8 ps at every corner.
tran 12p 162n 0 12p

* THRESHOLDS
* The driver runs from a filtered rail below vdd, so its own mid-swing sits below vdd/2, while the
* clock tree's receivers switch against vdd. Both are read and the worse one is judged.
meas tran clk_max max v(clk) from=150n to=160n
meas tran clk_min min v(clk) from=150n to=160n
meas tran vdd_mean avg v(vdd) from=150n to=160n
let thresholds = vector(2)
let thresholds[0] = (clk_max + clk_min) / 2
let thresholds[1] = vdd_mean / 2
let duties = vector(2)
let measured = 0

* HIGH TIME OVER PERIOD, CYCLE BY CYCLE
foreach which 0 1
  let half = thresholds[$which]
  let high = 0
  let total = 0
  let cycles = 0
  let k = 1
  while k <= 20
    let next = k + 1
    let rise_a = -1
    let rise_b = -2
    let fall_a = -3
    meas tran rise_a when v(clk)=$&half rise=$&k td=150n
    meas tran rise_b when v(clk)=$&half rise=$&next td=150n
    meas tran fall_a when v(clk)=$&half fall=1 td=$&rise_a
    if rise_b > fall_a and fall_a > rise_a
      let high = high + fall_a - rise_a
      let total = total + rise_b - rise_a
      let cycles = cycles + 1
    end
    let k = k + 1
  end
  if cycles = 20
    let duties[$which] = 100 * high / total
    let measured = measured + 1
  end
end

if measured = 2
  let duty_mid_pct = duties[0]
  let duty_vdd_pct = duties[1]
  let duty_pct = duty_mid_pct
  if abs(duty_vdd_pct - 50) > abs(duty_mid_pct - 50)
    let duty_pct = duty_vdd_pct
  end
  echo "duty_mid_pct = $&duty_mid_pct"
  echo "duty_vdd_pct = $&duty_vdd_pct"
  echo "duty_pct = $&duty_pct"
end

* WAVEFORM
* the first 2 ns of the window, for the datasheet
let cut-tstart = 150n
let cut-tstop = 152n
cutout
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk)
.endc
.end
