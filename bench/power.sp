* power: whole IP oscillating into the clock load, mean power from vdd
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(vdd) vsupply#branch
* The output rails settle with a 50 ns time constant once the tank runs, so the window starts at 150 ns.
tran 2p 160n 0 2p
let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
meas tran t0 when tank=0 rise=1 td=150n
meas tran t20 when tank=0 rise=21 td=150n
if t20 > t0
  let pvdd = -v(vdd) * i(vsupply)
  meas tran pvdd_avg avg pvdd from=$&t0 to=$&t20
  let pvdd_mw = pvdd_avg * 1e3
  echo "pvdd_mw = $&pvdd_mw"
end
.endc
.end
