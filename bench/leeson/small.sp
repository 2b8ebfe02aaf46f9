* leeson: the loop opened by a noiseless conductance, then .noise at the carrier and at the offset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/vco_ind.spice
.include @ROOT@/netlist/wires.spice
.include @ROOT@/netlist/dibcolpittsvco.spice
.param supply={vdd} vtune_v=@VTUNE@ code=@CODE@ ripple=0
.include @ROOT@/bench/leeson/ip.spice
@EXTRA@
* .noise reads nothing sensible under KLU
.options sparse

* LOOP OPENING
* cancels the pair's small-signal negative conductance at the carrier, and adds no noise
Rcancel xdut.tp xdut.tn @RCANCEL@ noisy=0
Iac xdut.tn xdut.tp dc 0 ac 1
Igate 0 xdut.vbpa dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPENED TANK
ac lin @POINTS@ @FLOW@ @FHIGH@
let zr = real(v(xdut.tp, xdut.tn))
let zi = imag(v(xdut.tp, xdut.tn))
wrdata @DIR@/@NAME@_opened.txt zr zi

* GATE IMPEDANCE AT THE OFFSET
alter iac acmag = 0
alter igate acmag = 1
ac lin 1 @OFFSET@ @OFFSET@
let zgate = mag(v(xdut.vbpa))
echo "@@ zgate $&zgate"
alter igate acmag = 0
alter iac acmag = 1

* NOISE AT THE CARRIER
noise v(xdut.tp, xdut.tn) iac lin 1 @F0@ @F0@ 1
echo "@@ begin tank"
print all
echo "@@ end tank"

* NOISE AT THE OFFSET
noise v(xdut.vbpa) iac lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin vbpa"
print all
echo "@@ end vbpa"
noise v(xdut.vbna) iac lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin vbna"
print all
echo "@@ end vbna"
noise v(xdut.vbpb) iac lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin vbpb"
print all
echo "@@ end vbpb"
noise v(xdut.vbnb) iac lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin vbnb"
print all
echo "@@ end vbnb"
noise v(vreg) iac lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin vreg"
print all
echo "@@ end vreg"
echo "@@ done 1"
.endc
.end
