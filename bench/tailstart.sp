* tailstart: the tail's sink current after a supply ramp from an all-zero state
.param vsup = {vdd}
.param vstart = 0
.csparam vsup = {vsup}

* SUPPLY, REFERENCE AND ENABLE, ramped together
* The reference comes up with the supply, as a bandgap on the same rail would.
Vsup vsrc 0 pwl(0 {vstart} 1u {vsup})
Rsup vsrc vdd 0.2
Eref vref_src 0 vsrc 0 {1.2 / vsup}
Rref vref_src vref 1k
Cref vref 0 10p
Ren vsrc en 100

* REGULATOR AND TAIL
* The sinks feed two pair devices with gate and drain on vss, the core's DC load without its tank,
* so that nothing oscillates and the run can take 150 us at a coarse step.
Xreg vdd 0 vref vreg vreg vco_reg
Xtail vdd 0 vreg en spt snt vco_tail
Vsp spt sp 0
Vsn snt sn 0
XMp 0 0 sp sp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=632 ps=632
XMn 0 0 sn sn sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=632 ps=632
Csp sp 0 1.2p
Csn sn 0 1.2p

.control
set num_threads=1
save vsp#branch vsn#branch vreg

* START-UP FROM ZERO
* The mirror gate filter settles over about 16 us and the cascode bias over about 6 us.
tran 20n 150u 0 50n uic
meas tran i_start avg i(vsp) from=140u to=150u
meas tran i_start_n avg i(vsn) from=140u to=150u
set start_p = $&i_start
set start_n = $&i_start_n

* OPERATING POINT WITH THE SUPPLY SETTLED
* A failed .op silently falls back to a transient one, so the result is checked against a
* transient started from it, and a state with no current is rejected.
alterparam vstart = $&vsup
reset
op
let i_op = i(vsp)
let i_op_n = i(vsn)
set op_p = $&i_op
set op_n = $&i_op_n
tran 20n 20u 0 50n
meas tran i_settle avg i(vsp) from=19u to=20u

let i_start = $start_p
let i_start_n = $start_n
let i_op = $op_p
let i_op_n = $op_n
if i_start > 0 and i_op > 0 and i_settle > 0
  let drift = abs(i_settle/i_op - 1)
  let i_start_ma = i_start * 1e3
  let i_op_ma = i_op * 1e3
  print i_start_ma i_op_ma drift
  if drift < 0.002 and i_op > 1m
    let i_ratio = i_start / i_op
    let i_ratio_n = i_start_n / i_op_n
    print i_ratio i_ratio_n
  else
    echo operating point rejected
  end
else
  echo a measure failed
end
.endc
.end
