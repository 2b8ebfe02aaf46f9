* model: the whole IP at one tuning voltage, supply, band code and reference, for the model's fit
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/vco_ind.spice
.include @ROOT@/netlist/wires.spice
.include @ROOT@/netlist/dibcolpittsvco.spice
.param supply=@SUPPLY@ vtune_v=@VTUNE@ code=@CODE@ ripple=@RIPPLE@
.include @ROOT@/bench/leeson/ip.spice
.options sparse

* START
Ikick xdut.tn xdut.tp pulse(0 1m 0.1n 10p 10p 100p)

* SETTLED GATE CHARGE
@IC@

.control
set num_threads=1
* ip.spice fixes the reference source, so every run sets its own
alter vref dc=@REFERENCE@
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(xdut.vbpa) v(xdut.vbna) v(xdut.vbpb) v(xdut.vbnb) v(xdut.xtank.vba) v(xdut.xtank.vbb) v(clk) i(vsupply) i(voutsupply)
tran @STEP@ @STOP@ 0 @STEP@
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let vbpa = v(xdut.vbpa)
let vbna = v(xdut.vbna)
let vbpb = v(xdut.vbpb)
let vbnb = v(xdut.vbnb)
let vba = v(xdut.xtank.vba)
let vbb = v(xdut.xtank.vbb)
let clk = v(clk)
let current = -i(vsupply) - i(voutsupply)
wrdata @DIR@/@NAME@.txt tp tn vbpa vbna vbpb vbnb vba vbb clk current
echo "@@ done 1"
.endc
.end
