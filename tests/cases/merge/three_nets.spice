.subckt cell a b c vss
X0 b a c sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.ends cell
