* dibcolpittsvco
.subckt dibcolpittsvco vdd vss vref vtune en band0 band1 clk
* regulator sense taken at the load
Xopen vdd vss vref vtune en band0 band1 clk vreg vreg vdd dibcolpittsvco_open
.ends dibcolpittsvco

* regulator loop brought out between vreg and vsense for the loop-gain bench, and the output
* block's supply on vddout, so that the phase-noise bench can take the core's power apart
.subckt dibcolpittsvco_open vdd vss vref vtune en band0 band1 clk vreg vsense vddout
Xreg vdd vss vref vreg vsense vco_reg
Xtail vdd vss vreg en sp sn vco_tail
Xcore tp tn sp sn vbpa vbna vbpb vbnb vtune vss vco_core
Xtank tp tn vbpa vbna vbpb vbnb vref vreg band0 band1 vdd vss vco_tank
Xout vddout vss tp tn en clk vco_out
Xindp tp vss vco_ind
Xindn tn vss vco_ind

* ESTIMATED WIRE LOADS
Xwreg vreg vss vco_reg_wires
Xwtail sp sn vss vco_tail_wires
Xwtank tp tn vss vco_tank_wires
Xwout tp tn clk vss vco_out_wires
.ends dibcolpittsvco_open
