* two devices in fingers, one written with drain and source exchanged, and a capacitor
.subckt cell a b c d vss
X0 b a c c sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.3 as=2 ps=12 w=10 l=0.35
X1 c a b c sky130_fd_pr__pfet_01v8_lvt ad=2.5 pd=14 as=1.5 ps=10.3 w=10 l=0.35
X2 d a c c sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.35
X3 b d b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=0.312k ps=2.1424k w=10 l=0.5
X4 b d b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=0 ps=0 w=10 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=40 w=40
Cw0 a vss 1.5e-14
.ends cell
