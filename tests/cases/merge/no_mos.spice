.subckt cell a b vss
X5 a b sky130_fd_pr__cap_mim_m3_1 l=40 w=40
.ends cell
