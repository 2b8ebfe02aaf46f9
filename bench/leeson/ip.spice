* leeson: the open top on bench sources, with the output block on a supply of its own

* THE IP
* sense tied to the force pin, as the top ties it
Xdut vdd 0 vref vtune en band0 band1 clk vreg vreg vddout dibcolpittsvco_open
Cload clk 0 50f

* SUPPLIES, with the same ripple on both where a deck asks for it
* vdd feeds the regulator, and through it the tail and the core, so its power is the one the FOM counts
Vsupply vdd_src 0 dc {supply} sin({supply} {ripple} 50meg 0 0 0)
Rsupply vdd_src vdd 0.2
Voutsupply vddout_src 0 dc {supply} sin({supply} {ripple} 50meg 0 0 0)
Routsupply vddout_src vddout 0.2

* REFERENCE AND TUNING
Vref vref_src 0 1.2
Rref vref_src vref 1k
Cref vref 0 10p
Vtune vtune_src 0 {vtune_v}
Rtune vtune_src vtune 1k

* CONTROL PINS FROM CMOS LOGIC ON VDD
Ven en_src 0 {supply}
Ren en_src en 100
Vband0 band0_src 0 {supply * (code - 2 * floor(code / 2))}
Rband0 band0_src band0 100
Vband1 band1_src 0 {supply * floor(code / 2)}
Rband1 band1_src band1 100
