* duty: clock duty cycle into 50 fF over 20 cycles
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(clk)
* The output rails settle with a 50 ns time constant once the tank runs, so the window starts at 150 ns.
tran 2p 162n 0 2p
* the driver runs from a filtered rail below vdd, so the threshold is half the clock's own swing
meas tran clk_max max v(clk) from=150n to=160n
meas tran clk_min min v(clk) from=150n to=160n
let half = (clk_max + clk_min) / 2

* HIGH TIME OVER PERIOD, CYCLE BY CYCLE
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
  let duty_pct = 100 * high / total
  echo "duty_pct = $&duty_pct"
end
.endc
.end
