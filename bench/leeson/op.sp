* leeson: operating point, the pair's transconductance, and the tank's admittance with and without it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/vco_ind.spice
.include @ROOT@/netlist/wires.spice
.include @ROOT@/netlist/dibcolpittsvco.spice
.param supply={vdd} vtune_v=@VTUNE@ code=@CODE@ ripple=0
.include @ROOT@/bench/leeson/ip.spice
@EXTRA@
.options sparse

* ADMITTANCE PROBE
Iac xdut.tn xdut.tp dc 0 ac 1

* AC GROUNDS AT THE CORE'S BOUNDARY
* 1 F behind a resistor that the transconductance runs alter from 1 Tohm to 1 mohm. The
* capacitors carry no DC, so the operating point is the same in every run, and at 1 Tohm they
* add 1 pS to the admittance runs.
Rgtp xdut.tp gtp 1e12
Cgtp gtp gtpv 1
Vgtp gtpv 0 dc 0 ac 0
Rgtn xdut.tn gtn 1e12
Cgtn gtn gtnv 1
Vgtn gtnv 0 dc 0 ac 0
Rgsp xdut.sp gsp 1e12
Cgsp gsp gspv 1
Vgsp gspv 0 dc 0 ac 0
Rgsn xdut.sn gsn 1e12
Cgsn gsn gsnv 1
Vgsn gsnv 0 dc 0 ac 0

* TRANSCONDUCTANCE NULLING
* Each copy carries gm times its device's v(s,g), from the tank it drives to the tap it sits on,
* which cancels the device's gm current in .ac. The control is high-passed at 0.16 Hz so that
* the copies pass no DC current and leave the operating point alone.
Esgp sgp 0 xdut.sp xdut.tn 1
Chpp sgp sgpac 1
Rhpp sgpac 0 1 noisy=0
Gnullp xdut.tp xdut.sp sgpac 0 0
Esgn sgn 0 xdut.sn xdut.tp 1
Chpn sgn sgnac 1
Rhpn sgnac 0 1 noisy=0
Gnulln xdut.tn xdut.sn sgnac 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vbpa = v(xdut.vbpa)
let vbna = v(xdut.vbna)
let vbpb = v(xdut.vbpb)
let vbnb = v(xdut.vbnb)
let vreg = v(vreg)
let vba = v(xdut.xtank.vba)
let vbb = v(xdut.xtank.vbb)
let sp = v(xdut.sp)
let sn = v(xdut.sn)
let idd = -i(vsupply)
echo "@@ vbpa $&vbpa"
echo "@@ vbna $&vbna"
echo "@@ vbpb $&vbpb"
echo "@@ vbnb $&vbnb"
echo "@@ vreg $&vreg"
echo "@@ vba $&vba"
echo "@@ vbb $&vbb"
echo "@@ sp $&sp"
echo "@@ sn $&sn"
echo "@@ idd $&idd"

* PAIR TRANSCONDUCTANCE AT THE BOUNDARY
* Every core port held by its AC ground, one gate driven through it. The drive reaches the
* other tank's node only through capacitances, which are far below gm at 100 kHz.
alter iac acmag = 0
alter rgtp resistance = 1e-3
alter rgtn resistance = 1e-3
alter rgsp resistance = 1e-3
alter rgsn resistance = 1e-3
alter vgtn acmag = 1
ac lin 1 @GMFREQ@ @GMFREQ@
let gmp = -real(i(vgtp) / (v(xdut.tn) - v(xdut.sp)))
echo "@@ gmp $&gmp"
set gmp = $&gmp
alter vgtn acmag = 0
alter vgtp acmag = 1
ac lin 1 @GMFREQ@ @GMFREQ@
let gmn = -real(i(vgtn) / (v(xdut.tp) - v(xdut.sn)))
echo "@@ gmn $&gmn"
set gmn = $&gmn
alter vgtp acmag = 0
alter rgtp resistance = 1e12
alter rgtn resistance = 1e12
alter rgsp resistance = 1e12
alter rgsn resistance = 1e12
alter iac acmag = 1

* ADMITTANCE WITHOUT AND WITH THE PAIR'S GM
alter gnullp gain = $gmp
alter gnulln gain = $gmn
ac lin @POINTS@ @FLOW@ @FHIGH@
let yr = real(1 / v(xdut.tp, xdut.tn))
let yi = imag(1 / v(xdut.tp, xdut.tn))
wrdata @DIR@/@NAME@_passive.txt yr yi
alter gnullp gain = 0
alter gnulln gain = 0
ac lin @POINTS@ @FLOW@ @FHIGH@
let yr = real(1 / v(xdut.tp, xdut.tn))
let yi = imag(1 / v(xdut.tp, xdut.tn))
wrdata @DIR@/@NAME@_total.txt yr yi
echo "@@ done 1"
.endc
.end
