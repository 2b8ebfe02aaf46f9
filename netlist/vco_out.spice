* vco_out
.subckt vco_out vdd vss tp tn en clk

* FOLLOWER BIAS
XMB vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA reference, 1:12 into the sources
XRB vbf vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ about 13 kohm

* The reference current moves with vdd, and vbf follows vdd only in part, so supply ripple
* used to reach the follower currents and the amplifier inputs as common mode. The gate of
* the sources is filtered against vdd instead, which holds their Vsg above about 2 MHz.
XRBF vbf vbg vss sky130_fd_pr__res_high_po w=0.35 l=54 $ about 50 kohm
XCBF vdd vbg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 pF to vdd, inverted

* SOURCE FOLLOWERS
* The tanks sit at 0 V DC, so the followers are PMOS with their current sources from vdd.
* Each one lifts its tank swing by one Vsg to about 0.76 V at tt. The bodies are tied to the
* sources (own n-well) to keep the gain up.
XMSP fp vbg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.32 mA, within 1.4 mW for both
XMFP vss tp fp fp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gain 0.75 into the coupling cap, 13 fF at tp
XMSN fn vbg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMSP
XMFN vss tn fn fn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMFP

* FILTERED RAILS
* vddc feeds the chain and, through XRA1 to XRA4, the amplifier rail vdda. Stacking the
* legs keeps the two rails within 30 mV of each other at every corner, which the first
* inverter needs, and leaves the amplifier current readable across XRA.
XRC1 vdd vddc vss sky130_fd_pr__res_high_po w=5.73 l=1.4 $ 2 x 152 ohm, 65 mV at tt
XRC2 vdd vddc vss sky130_fd_pr__res_high_po w=5.73 l=1.4
XCC1 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ 11 x 33 pF, 3.2 MHz corner at tt with the MIM layers
XCC2 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC3 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC4 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC5 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC6 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC7 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC8 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC9 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC10 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCC11 vss vddc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRA1 vddc vdda vss sky130_fd_pr__res_high_po w=5.73 l=1.4 $ 4 x 152 ohm, 20 mV at 0.53 mA
XRA2 vddc vdda vss sky130_fd_pr__res_high_po w=5.73 l=1.4
XRA3 vddc vdda vss sky130_fd_pr__res_high_po w=5.73 l=1.4
XRA4 vddc vdda vss sky130_fd_pr__res_high_po w=5.73 l=1.4
XCA1 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ 3 x 33 pF, local decoupling
XCA2 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCA3 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 nf=1 ad=58 as=58 pd=400.58 ps=400.58

* MIM ABOVE THE RAIL CAPACITORS
* Both MIM layers are stacked over the MOS capacitors, 6.9 pF each per footprint, so the rails
* attenuate 50 MHz about 3 dB more for no extra area and no extra drop. m4 is the rail plate.
XMC1 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC1 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC2 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC2 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC3 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC3 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC4 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC4 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC5 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC5 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC6 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC6 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC7 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC7 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC8 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC8 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC9 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC9 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC10 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC10 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMC11 vddc vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNC11 vss vddc sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMA1 vdda vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNA1 vss vdda sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMA2 vdda vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNA2 vss vdda sky130_fd_pr__cap_mim_m3_2 w=190 l=18
XMA3 vdda vss sky130_fd_pr__cap_mim_m3_1 w=190 l=18
XNA3 vss vdda sky130_fd_pr__cap_mim_m3_2 w=190 l=18

* INPUT COUPLING
* The follower level does not track the amplifier's trip point over corners, so the
* inputs are AC-coupled and biased from the amplifier's own bias node.
* Keep the bias resistors near 10 kohm. Any start-up transient leaves a differential
* charge on the coupling caps, and with 50 kohm it still held the duty 8 points low
* at ss_cold 40 ns later.
XCIP ap fp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 0.9 of the swing reaches the pair
XCIN an fn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRIP bias ap vss sky130_fd_pr__res_high_po w=0.35 l=11 $ about 10 kohm, 5 ns time constant
XRIN bias an vss sky130_fd_pr__res_high_po w=0.35 l=11

* SELF-BIASED AMPLIFIER
XMTP sa bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=1 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ wide tails give 0.5 mA with little headroom
XMPP bias ap sa vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt for headroom at 1.52 V
XMPN amp an sa vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNP bias ap sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short for edge speed at ss_cold
XMNN amp an sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTN sb bias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sets the ss_cold to ff_hot duty balance

* FIRST INVERTER
* It runs from the amplifier rail, so that its trip point follows the amplifier's bias
* point over supply and process.
XMI1P d1 amp vdda vdda sky130_fd_pr__pfet_01v8 w=3.05 l=0.15 nf=1 ad=0.8845 as=0.8845 pd=6.68 ps=6.68 $ centres the duty between tt and the extremes
XMI1N d1 amp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt like the amplifier's NMOS

* SECOND INVERTER
XMI2P d2 d1 vddc vddc sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout about 2.5
XMI2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ENABLE GATE
XMGP1 d3 d2 vddc vddc sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ rise matched to the stacked fall
XMGP2 d3 en vddc vddc sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMGN1 d3 d2 sg vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack of two, 2.5 um equivalent
XMGN2 sg en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT DRIVER
XMDP clk d3 vddc vddc sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ sized for the 50 fF load, fanout about 2.5
XMDN clk d3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DUTY-CYCLE CORRECTOR
* The mean of clk is compared with half of vddc, and the integrated error steers a small current
* out of ap or an, which moves the two inputs' bias apart. This trims the offsets of the amplifier,
* the first inverter and the chain, whatever the tank amplitude.

* clock mean and reference
XRS clk mean vss sky130_fd_pr__res_high_po w=0.35 l=10.7 $ 10 kohm, 1.5 ns with the pair's gate
XCS mean vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRD1 vddc half vss sky130_fd_pr__res_high_po w=1 l=156.5 $ ratio 0.496 centres the mid-swing and vdd/2 readings; wide for matching
XRD2 half vss vss sky130_fd_pr__res_high_po w=1 l=154
XCD half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias from the followers' reference
XMQB qbias vbg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 3 uA over corners
XMQD qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier
XMQT qtail qbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ1 qmir mean qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.9 mV offset for the pair, 0.12 points
XMQ2 qout half qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ3 qmir qmir vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overdrive keeps the load's share of the offset small
XMQ4 qout qmir vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Integrator. The capacitor sits on half, not on vss, so the steering pair sees only the
* integrated error while vddc settles. While the clock is idle the output is cut off and the
* integrator is shorted, so a static chain cannot close the loop.
XMQG qout run corr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQH qout idle corr vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR corr idle half vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ corr half sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, loop crossover near 10 MHz at tt

* Activity detector. A pump on clk holds act high while the clock runs, and the leak pulls it
* low about 100 ns after the clock stops.
XCQP pump clk sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMQS pump d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQU act d3 pump vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQA act vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMQL act qbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leak, well below the pump's current
XMQI idle act vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQJ idle act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQK run idle vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQM run idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering pair, out of the input nodes
XMQV qsteer qbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ range about 50 mV at ss_cold
XMQA ap corr qsteer vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for a low gain into the loop
XMQN an half qsteer vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco_out
