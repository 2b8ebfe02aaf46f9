* leeson: output noise current of the tail block alone, its outputs held at the operating point
.include @HEADER@
.include @NETLIST@
.param supply={vdd}
.options sparse

* THE TAIL
* The outputs are held at the pair's source voltages through 0 V probes. The cascodes' output
* impedance is far above what the pair's sources present, so the held outputs carry the same
* noise current as the core does. vreg is a stiff source at its operating-point voltage, which
* leaves the regulator's noise to the vreg term, whose sensitivity run moves the tail with vreg.
Xtail vdd 0 vreg en tailp tailn vco_tail
Vprobep tailp 0 @SP@
Vproben tailn 0 @SN@
Vreg vreg 0 @VREG@

* SUPPLY, REFERENCE AND ENABLE, as the IP's bench sources
Vsupply vdd_src 0 {supply}
Rsupply vdd_src vdd 0.2
Vref vref_src 0 1.2
Rref vref_src vref 1k
Cref vref 0 10p
Ven en_src 0 {supply}
Ren en_src en 100

* CURRENT SENSE
* the sinks' output currents as voltages, 1 V/A, through noiseless controlled sources
Hsensep sensep 0 Vprobep 1
Hsensen sensen 0 Vproben 1
Bsensecm sensecm 0 v = 0.5 * (v(sensep) + v(sensen))
Iin 0 vref dc 0 ac 1

.control
set num_threads=1
op
let itailp = i(vprobep)
let itailn = i(vproben)
echo "@@ itailp $&itailp"
echo "@@ itailn $&itailn"
noise v(sensecm) iin lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin tail"
print all
echo "@@ end tail"
noise v(sensep) iin lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin tailp"
print all
echo "@@ end tailp"
noise v(sensen) iin lin 1 @OFFSET@ @OFFSET@ 1
echo "@@ begin tailn"
print all
echo "@@ end tailn"
echo "@@ done 1"
.endc
.end
