.subckt cell a b c vss
X0 b a c c sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.3 as=2 ps=w w=10 l=0.35
.ends cell
