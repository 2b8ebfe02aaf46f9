* vco_tail
.subckt vco_tail vdd vss vref vreg en sp sn

* REFERENCE CURRENT, about 100 uA from vref
* A standard-Vt device, because the lvt one's threshold left it out of saturation under pd at
* every corner, and the reference then followed vreg. It still leaves saturation when vreg falls
* below about 1.36 V at ss_cold.
XMr pd vref srr vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs near 0.85 V, so XRr sees about 0.35 V
XRr srr vss vss sky130_fd_pr__res_high_po w=1 l=8.7 $ about 3.2 kohm, 1.8 mA from the sinks at tt
XMpd pd pd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=11.6 pd=82 ps=82 $ one eighteenth of a sink

* MIRROR GATE FILTER, 32 kohm and 92 pF near 54 kHz
* A 5 MHz corner passed the diode's and the resistor's noise, times the mirror ratio, at 1 MHz offset,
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
* vcas sits a fixed diode drop below vreg, near 0.2 V, so that the mirror and the cascodes keep
* their drain-source voltages when vreg moves. XMns is wide so that it stays saturated there.
* Unfiltered, the bias devices' noise reached each sink through the mirror's low output resistance
* (57 pA/rtHz at 1 MHz against 18 without them), so vcas is filtered near 28 kHz to vreg.
XMb nb pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ an eighth of XMpd
XMnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMns vbc nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ three times XMnd, about 40 uA
XMcb vbc vbc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=1.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ high density, for a low vcas
XRc vbc vcas vss sky130_fd_pr__res_high_po w=0.35 l=530 $ 500 kohm
XCc vreg vcas vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208 $ 11.5 pF, as XCf1

* SINKS, 1.8 mA each, ratio 18 to the reference
* The inductor's loss at 100 C needs 1.8 mA a side for the core's margin of 1.3 at ff_hot. More
* current lowers the top of the band at tt through the pair's Cgs and the larger swing on the
* varactors, by about 200 fF of tank capacitance per mA, and near 1.85 mA code 1 falls below
* 2.50 GHz at tt.
XMmp cp pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=104.4 as=104.4 pd=730.44 ps=730.44 $ XMpd's 20 um finger 36 times, L 1 um for low output noise
XMmn cn pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=104.4 as=104.4 pd=730.44 ps=730.44
XMcp op vcas cp vreg sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=18 ad=52.2 as=52.2 pd=365.22 ps=365.22 $ 5 uA/um as before, 0.22 V saturation at ss_cold
XMcn on vcas cn vreg sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=18 ad=52.2 as=52.2 pd=365.22 ps=365.22

* ENABLE BUFFERS
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum size
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2p enl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe2n enl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING, core when en is high, dummy when low
* NMOS switches, because sp and sn sit near 0.5 V where a PMOS switch has no overdrive. The core's
* two sit in their own p-wells inside a deep n-well with the body on the source. With the body on
* vss, the gate at vdd put the whole supply across gate and body, and the pair's source swing
* coupled onto the gate added to it. The dummy's two sit in p-wells of their own in the same way.
* With their body on vss, the body effect at dum left them 0.45 V of drop at ss_cold with en low,
* the cascodes fell out of saturation and the regulator's load fell by 10 percent.
XMsp op enl sp sp sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=13.05 as=13.05 pd=92.9 ps=92.9 $ 24 mV drop at tt, 68 mV at ss_cold
XMsn on enl sn sn sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=13.05 as=13.05 pd=92.9 ps=92.9
XMdp op enb dum dum sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=13.05 as=13.05 pd=92.9 ps=92.9
XMdn on enb dum dum sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=10 ad=13.05 as=13.05 pd=92.9 ps=92.9

* DUMMY PATH
* twice a core device with gate and drain on vss, so the sinks see the core's source voltage
XMdum vss vss dum dum sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=60 ad=174 as=174 pd=1264 ps=1264 $ matched to the pair at twice the current
.ends vco_tail
