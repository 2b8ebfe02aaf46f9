* vco_tail
.subckt vco_tail vdd vss vreg en sp sn
Xbias vreg vss gx gx pg vcas vco_tail_bias

* SINKS, about 1.95 mA each at tt, 36 times a reference branch
* The current is PTAT over the reference resistor, so it rises with temperature as the inductor's
* loss does. A flat current that gives the core its margin at ff, 100 C with high R and C leaves
* too much swing at ss, 0 C with low R and C for the varactors' 1.98 V.
XMmp cp pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=104.4 as=104.4 pd=730.44 ps=730.44 $ the reference branch's 20 um finger 36 times, L 1 um for low output noise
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

* The bias is a subcircuit of its own so that its loop can be opened between the amplifier's
* output (amp) and XMx's gate (gx). vco_tail ties the two.
.subckt vco_tail_bias vreg vss amp gx pg vcas

* PTAT REFERENCE, 50 uA a branch
* XMnb is eight times XMna, both diodes, and the amplifier holds na and nb equal, so XRr carries
* n Ut ln(8), about 73 mV at tt. Both branches and the diode are cascoded like the sinks, so the ratio to
* the sinks holds at every corner.
XMra ra pd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one sink finger
XMrb rb pd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMka na vcas ra vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one cascode finger
XMkb nb vcas rb vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMna na na vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6 $ weak inversion
XMnb nb nb sr vss sky130_fd_pr__nfet_01v8 w=1600 l=0.5 nf=160 ad=232 as=232 pd=1692.8 ps=1692.8 $ eight times XMna
XRr sr vss vss sky130_fd_pr__res_high_po w=2 l=6.8 $ about 1.3 kohm

* CASCODED DIODE
* XMx sinks the diode's current, so pd is a low-impedance node for the filter and the branches,
* and the amplifier's output at XMx's gate is the loop's one slow node.
XMpd pdc pd vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one sink finger
XMkd pd vcas pdc vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMx pd gx vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ Vgs near 0.65 V, within the amplifier's output range

* REFERENCE AMPLIFIER
* nb rises above na when the current is above the PTAT point, and the output then falls.
XMob ob ob vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRob ob vss vss sky130_fd_pr__res_high_po w=0.35 l=180 $ about 170 kohm, 5 uA
XMot ot ob vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMia oa na ot ot sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ large, since 1 mV of offset moves the current by about 1.4 percent
XMib amp nb ot ot sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMla oa oa vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong inversion, so its offset reaches the input divided down
XMlb amp oa vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCp amp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, the dominant pole, a MIM so that it holds at every corner

* START-UP
* With no current na sits at 0 V, and an amplifier offset of one sign would hold it there. st then
* rises and XMsu pulls pd down. Once na is up, XMsd holds st near 20 mV against XMsl.
XMsl st vss vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsd st na vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsu pd st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR GATE FILTER, 170 kohm and 92 pF near 10 kHz
* The reference's PTAT voltage is only about 73 mV, so the amplifier's noise reaches the sinks at
* about 27 mA/V. The corner sits two decades below 1 MHz. The caps return to vreg so the gate follows
* vreg ripple and the sink current does not.
XRf pd pg vss sky130_fd_pr__res_high_po w=0.35 l=180 $ 170 kohm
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
XMb nbc pg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of a sink finger
XMnd nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMns vbc nbc vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ three times XMnd, about 40 uA
XMcb vbc vbc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=1.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ high density, for a low vcas
XRc vbc vcas vss sky130_fd_pr__res_high_po w=0.35 l=530 $ 500 kohm
XCc vreg vcas vreg vreg sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=10 ad=29 as=29 pd=208 ps=208 $ 11.5 pF, as XCf1
.ends vco_tail_bias
