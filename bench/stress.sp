* stress: settled node voltages around every 1.8 V device that the tank swing reaches
.param supply={vdd} ripple=0 vtune_v=0.2 code={band} en_init={vdd} en_at=1
.csparam corner_band={band}
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* NETS READ BY THE POST
* vco.stress_post keeps the device list and fails on any vector missing here.
* vco_core is probed at its ports only, so that its extracted netlist can stand in for it
set nets = ( v(vdd) v(vtune) v(band0) v(band1) )
set nets = ( $nets v(xdut.xopen.tp) v(xdut.xopen.tn) v(xdut.xopen.sp) v(xdut.xopen.sn) )
set nets = ( $nets v(xdut.xopen.vbpa) v(xdut.xopen.vbna) v(xdut.xopen.vbpb) v(xdut.xopen.vbnb) )
set nets = ( $nets v(xdut.xopen.xtank.x0p) v(xdut.xopen.xtank.x0n) v(xdut.xopen.xtank.x1p) v(xdut.xopen.xtank.x1n) )
set nets = ( $nets v(xdut.xopen.xtank.band0g) v(xdut.xopen.xtank.band1g) v(xdut.vreg) )
set nets = ( $nets v(xdut.xopen.xtail.op) v(xdut.xopen.xtail.on) v(xdut.xopen.xtail.enl) v(xdut.xopen.xtail.enb) )
set nets = ( $nets v(xdut.xopen.xtail.dum) v(xdut.xopen.xtail.vcas) v(xdut.xopen.xtail.cp) v(xdut.xopen.xtail.cn) )
set nets = ( $nets v(xdut.xopen.xout.fp) v(xdut.xopen.xout.fn) v(xdut.xopen.xout.vbg) v(xdut.xopen.xout.vbf) )
set nets = ( $nets v(xdut.xopen.xout.ap) v(xdut.xopen.xout.an) v(xdut.xopen.xout.sa) v(xdut.xopen.xout.sb) )
set nets = ( $nets v(xdut.xopen.xout.bias) v(xdut.xopen.xout.amp) v(xdut.xopen.xout.vdda) )
save $nets

* CORNER BAND AND CODE 0, AT BOTH ENDS OF THE TUNING RANGE
* The output rails settle with a 50 ns time constant, so only 150 to 160 ns (24 cycles) is kept.
* Peaks need no 2 ps step. At 8 ps the worst device read 1 mV higher than at 2 ps at ss_cold. The
* run keeps points from 149.9 ns, so that the first one falls before the window.
set codes = ( $&corner_band )
if corner_band > 0
  set codes = ( $codes 0 )
end
foreach code $codes
  foreach v 0.2 1.2
    alterparam code = $code
    alterparam vtune_v = $v
    reset
    tran 8p 160n 149.9n 8p
    wrdata stress_code{$code}_vt{$v}.txt $nets
    destroy all
  end
end
.endc
.end
