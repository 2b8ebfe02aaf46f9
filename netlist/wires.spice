* wires
* Each block's routing to its neighbours, estimated at 0.1 fF/um of metal 3 and 4 with the lengths
* below. A block's subcircuit is removed from the top once the block is drawn and extracted.

.subckt vco_reg_wires vreg vss
* 300 um of wide rail to the tail
Cvreg vreg vss 30f
.ends vco_reg_wires

.subckt vco_tail_wires sp sn vss
* 100 um from the cascodes to the pair's sources
Csp sp vss 10f
Csn sn vss 10f
.ends vco_tail_wires

.subckt vco_tank_wires tp tn vss
* band bank beside the core, 100 um
Ctp tp vss 10f
Ctn tn vss 10f
.ends vco_tank_wires

.subckt vco_out_wires tp tn clk vss
* taps to the followers, 100 um, and the driver's output stub
Ctp tp vss 10f
Ctn tn vss 10f
Cclk clk vss 10f
.ends vco_out_wires
