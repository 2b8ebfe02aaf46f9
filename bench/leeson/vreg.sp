* leeson: the oscillating circuit with vreg forced by a stiff bench source
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/vco_ind.spice
.include @ROOT@/netlist/wires.spice
.include @ROOT@/netlist/dibcolpittsvco.spice
.param supply={vdd} vtune_v=@VTUNE@ code=@CODE@ ripple=0
.include @ROOT@/bench/leeson/ip.spice
@EXTRA@
.options sparse

* VREG
* 0.2 ohm at the regulator's force pin outweighs its loop, so the tail, the core and the tank
* see the bench's vreg. The regulator stays in place, and above its set point it only turns its
* pass device off, which changes nothing that the oscillator sees.
Vvreg vreg_src 0 @VREG@
Rvreg vreg_src vreg 0.2

* SLOW NODES
* The vbb filter and the gates it biases keep the regulated operating point's voltages, as they
* would for microseconds after a step of vreg.
@IC@

* START
Ikick xdut.tn xdut.tp pulse(0 1m 0.1n 10p 10p 100p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(vreg) v(xdut.vbpb) v(xdut.vbnb)
tran @STEP@ @STOP@ 0 @STEP@
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let vbpb = v(xdut.vbpb)
let vbnb = v(xdut.vbnb)
let reg = v(vreg)
wrdata @DIR@/@NAME@.txt tp tn reg vbpb vbnb
echo "@@ done 1"
.endc
.end
