* leeson: the oscillating circuit, started by a charge into the tank
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/vco_ind.spice
.include @ROOT@/netlist/wires.spice
.include @ROOT@/netlist/dibcolpittsvco.spice
.param supply={vdd} vtune_v=@VTUNE@ code=@CODE@ ripple=0
.include @ROOT@/bench/leeson/ip.spice
@EXTRA@
.options sparse

* START
* A current pulse rather than .ic on the tank, because .ic on tp and tn would leave a charge on
* the varactor gates that their 2 Mohm bias takes 14 us to remove.
Ikick xdut.tn xdut.tp pulse(0 1m 0.1n 10p 10p 100p)

* SENSITIVITY STEPS
Iinjectp 0 xdut.sp @ITAIL@
Iinjectn 0 xdut.sn @ITAIL@
@IC@
@TONE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(xdut.vbpa) v(xdut.vbna) v(xdut.vbpb) v(xdut.vbnb) v(vtune) v(vdd) i(vsupply)
tran @STEP@ @STOP@ 0 @STEP@
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let vbpa = v(xdut.vbpa)
let vbna = v(xdut.vbna)
let vbpb = v(xdut.vbpb)
let vbnb = v(xdut.vbnb)
let preg = -v(vdd) * i(vsupply)
let tune = v(vtune)
wrdata @DIR@/@NAME@.txt tp tn vbpa vbna vbpb vbnb preg tune
echo "@@ done 1"
.endc
.end
