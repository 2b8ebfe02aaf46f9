* tail: each sink's current into the core's sources, whole IP oscillating
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.include $ROOT/bench/harness.spice

* THE IP FROM ITS BLOCKS, with the sinks' current read between the tail and the core
Xreg vdd 0 vref vreg vreg vco_reg
Xtail vdd 0 vreg en spt snt vco_tail
Vsp spt sp 0
Vsn snt sn 0
Xcore tp tn sp sn vbpa vbna vbpb vbnb vtune 0 vco_core
Xtank tp tn vbpa vbna vbpb vbnb vref vreg band0 band1 vdd 0 vco_tank
Xout vdd 0 tp tn en clk vco_out
Xindp tp 0 vco_ind
Xindn tn 0 vco_ind
Xwreg vreg 0 vco_reg_wires
Xwtail sp sn 0 vco_tail_wires
Xwtank tp tn 0 vco_tank_wires
Xwout tp tn clk 0 vco_out_wires
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick tn tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save vsp#branch vsn#branch v(tp) v(tn)
* The sink current is a bias, so the step is 8 ps. The tank reaches its amplitude within about
* 20 ns at every corner, and the window starts at 40 ns.
tran 8p 60n 0 8p
meas tran ip avg i(vsp) from=40n to=60n
meas tran in avg i(vsn) from=40n to=60n
meas tran amp max v(tp) from=40n to=60n
let ip_ma = ip * 1e3
let in_ma = in * 1e3
let amp_v = amp
echo "i_p_ma = $&ip_ma"
echo "i_n_ma = $&in_ma"
echo "tank_peak_v = $&amp_v"
.endc
.end
