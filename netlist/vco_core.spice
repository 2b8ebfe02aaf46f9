* vco_core
.subckt vco_core tp tn sp sn vbpa vbna vbpb vbnb vtune vss

* CROSS-COUPLED PMOS PAIR
* gate on the opposite tank at 0 V DC, so lvt keeps the source low enough for the cascoded tail
XMp tp tn sp sp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=632 ps=632 $ gm 12 mS at 1.9 mA and tt, source near 0.6 V
XMn tn tp sn sn sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=632 ps=632

* FEEDBACK DIVIDERS, n = C1/(C1+C2) = 0.25
XC1p tp sp sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ 0.41 pF, with about 0.1 pF of the pair's and the plates' own wiring beside it
XC1n tn sn sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
XC2p sp vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7 $ 1.22 pF, three times C1
XC2n sn vss sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

* VARACTORS
* two sections per side on gate biases 0.1 V apart (1.2 and 1.3 V), which flattens Kvco
* coupling caps about three times each section's largest capacitance
XCcpa tp vbpa sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF
XCcna tn vbna sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCcpb tp vbpb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCcnb tn vbnb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* inversion mode, source and drain on vtune, so each sees its gate bias minus vtune only
XMvpa vtune vbpa vtune vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=525 ps=525 $ about 1 pF swing per section, L 0.5 um for channel Q
XMvna vtune vbna vtune vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=525 ps=525
XMvpb vtune vbpb vtune vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=525 ps=525
XMvnb vtune vbnb vtune vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=525 ps=525
.ends vco_core
