.subckt vco_reg vdd vss vref vreg vsense

* BIAS
XRB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=125 ; about 10 uA at 1.8 V
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L for mirror accuracy
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA tail, 1:1 with XMB

* ERROR AMPLIFIER
XM1 mirror fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 ; large area for low flicker noise at vreg
XM2 gate vref tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 ; matched to XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt keeps XM1 saturated at 1.62 V
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM3

* PASS DEVICE
XMP vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=64 ad=92.8 as=92.8 pd=658 ps=658 ; 4.3 mA at 0.2 V drop, ss 0 C

* COMPENSATION
XRZ gate zero vss sky130_fd_pr__res_high_po w=1.41 l=8 ; nulling resistor, about 2 kohm
XCC zero vreg sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF, bottom plate on the quiet rail

* FEEDBACK DIVIDER
XRD1 vsense fb vss sky130_fd_pr__res_high_po w=0.69 l=40 ; seven equal units give exactly 6/7
XRD2 fb div1 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD3 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD4 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD5 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD6 div4 div5 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRD7 div5 vss vss sky130_fd_pr__res_high_po w=0.69 l=40

* MINIMUM LOAD
XRL vreg vss vss sky130_fd_pr__res_high_po w=1.41 l=29 ; about 0.2 mA at 1.4 V

* DECOUPLING
XMD1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8 ; about 16 pF each
XMD2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD6 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD7 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8
XMD8 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=29 pd=205.8 ps=205.8

.ends vco_reg
