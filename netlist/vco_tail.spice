* vco_tail
.subckt vco_tail vdd vss vref vreg en sp sn

* REFERENCE CURRENT, about 100 uA from vref
XMr pd vref srr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=42 ps=42 $ lvt at low density, so vref minus Vgs is near 0.8 V
XRr srr vss vss sky130_fd_pr__res_high_po w=1 l=11.6 $ about 8 kohm
XMpd pd pd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=11.6 pd=82 ps=82 $ one twelfth of a sink

* MIRROR GATE FILTER, 32 kohm and 92 pF near 54 kHz
* A 5 MHz corner passed the diode's and the resistor's noise, times the 1:12 ratio, at 1 MHz offset,
* where it was the largest phase-noise term. The tail runs whatever en is, so start-up never waits
* on this filter. The cap returns to vreg so the gate follows vreg ripple and the sink current does not.
XRf pd pg vss sky130_fd_pr__res_high_po w=0.35 l=34 $ 32 kohm
XCf1 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208 $ 11.5 pF each, lvt so that 0.7 V inverts it
XCf2 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf3 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf4 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf5 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf6 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf7 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208
XCf8 vreg pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208

* CASCODE BIAS
* a quarter of the mirror's current density in a diode sets vcas a saturation voltage below the mirror's gate
XMr2 vcas vref srr2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=42 ps=42 $ as XMr
XRr2 srr2 vss vss sky130_fd_pr__res_high_po w=1 l=11.6 $ as XRr
XMcb vcas vcas vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter density of the mirror

* SINKS, 1.2 mA each, ratio 12 to the reference
XMmp cp pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=24 ad=139 as=139 pd=1012 ps=1012 $ L 1 um, gm/ID near 6 for low output noise
XMmn cn pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=24 ad=139 as=139 pd=1012 ps=1012
XMcp op vcas cp vreg sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=12 ad=70 as=70 pd=506 ps=506 $ 0.15 V saturation, keeps the mirror at 0.4 V drain-source
XMcn on vcas cn vreg sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=12 ad=70 as=70 pd=506 ps=506

* ENABLE BUFFERS
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum size
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2p enl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe2n enl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING, core when en is high, dummy when low
* NMOS switches, because sp and sn sit near 0.5 V where a PMOS switch has no overdrive. The core's
* two sit in their own p-wells inside a deep n-well with the body on the source. With the body on
* vss, the gate at vdd put the whole supply across gate and body, and the pair's source swing
* coupled onto the gate added to it.
XMsp op enl sp sp sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=122 ps=122 $ about 20 ohm, 25 mV drop
XMsn on enl sn sn sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=122 ps=122
XMdp op enb dum vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=122 ps=122
XMdn on enb dum vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=122 ps=122

* DUMMY PATH
* twice a core device with gate and drain on vss, so the sinks see the core's source voltage
XMdum vss vss dum dum sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=60 ad=174 as=174 pd=1264 ps=1264 $ matched to the pair at twice the current
.ends vco_tail
