* ripple: 20 mV peak at 50 MHz on vdd, clock and tank written for the sideband post
.param supply={vdd} ripple=0.02 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(clk)
* The output rails settle with a 50 ns time constant once the tank runs, so the post's eight ripple
* periods start at 150 ns.
tran 2p 312n 0 2p
let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
wrdata clk.txt v(clk)
wrdata tank.txt tank
.endc
.end
