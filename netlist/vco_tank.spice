* vco_tank
.subckt vco_tank tp tn vbpa vbna vbpb vbnb vref vreg band0 band1 vdd vss

* VARACTOR BIAS FILTERS
* 2 Mohm and 10 pF give 8 kHz, so neither rail's noise at 1 MHz reaches the gates
XRva vref vba vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ 2 Mohm
XCva vba vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
XRvb vhb vbb vss sky130_fd_pr__res_high_po w=0.35 l=2100

* SECOND SECTION'S BIAS, 13/14 of vreg
* The b varactors' gates ride the tank swing on their bias. From vreg itself they reached 1.98 V
* to the substrate on code 0 at ss, 0 C with low R and C, so their bias sits 0.1 V lower.
XRd1 vreg vhb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ fourteen equal units, about 2.5 uA
XRd2 vhb d2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd5 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd6 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd7 d6 d7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd8 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd9 d8 d9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd10 d9 d10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd11 d10 d11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd12 d11 d12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd13 d12 d13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRd14 d13 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XCvb vbb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VARACTOR GATE BIAS, 2 Mohm each
XRbpa vba vbpa vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ 4kTR at the gate is shunted by Cc above 12 kHz
XRbna vba vbna vss sky130_fd_pr__res_high_po w=0.35 l=2100
XRbpb vbb vbpb vss sky130_fd_pr__res_high_po w=0.35 l=2100
XRbnb vbb vbnb vss sky130_fd_pr__res_high_po w=0.35 l=2100

* BAND CONTROL INVERTERS
* The first stage runs from vref and holds an off switch's drain at 1.2 V through XRo, so the
* swing of up to 0.6 V on it stays under 1.98 V and vdd does not move its junction capacitance. It
* draws no DC current from vref, because the drains it holds carry none. The second stage runs from
* vreg, so an on switch's gate sits at 1.40 V, because the tank current pulls its drain below
* ground and a gate at vdd would put more than the supply across it. The first stage's high output
* leaves the second's PMOS 0.2 V of gate drive, below its threshold at every corner. A high input
* from logic on vdd is above vref, which only holds the first PMOS further off.
XMi0p band0b band0 vref vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum size
XMi0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0p band0g band0b vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg0n band0g band0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p band1b band1 vref vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p band1g band1b vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1n band1g band1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BAND BANK, band0 one unit, band1 two
XCb0p tp x0p sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3 $ 0.17 pF, about 2.7 percent of frequency per step
XCb0n tn x0n sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
XMs0p x0p band0g vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=16.24 as=16.24 pd=114 ps=114 $ 15 ohm on with 1.40 V of gate drive, so the switched branch has a Q near 16
XMs0n x0n band0g vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=16.24 as=16.24 pd=114 ps=114
* off switch drains held at 1.2 V, so the swing never forward-biases them
XRo0p band0b x0p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the branch impedance at 2.4 GHz
XRo0n band0b x0n vss sky130_fd_pr__res_high_po w=0.35 l=100
XCb1p tp x1p sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ twice band0
XCb1n tn x1n sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
XMs1p x1p band1g vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=32.48 as=32.48 pd=228 ps=228 $ twice band0
XMs1n x1n band1g vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=32.48 as=32.48 pd=228 ps=228
XRo1p band1b x1p vss sky130_fd_pr__res_high_po w=0.35 l=100
XRo1n band1b x1n vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends vco_tank
