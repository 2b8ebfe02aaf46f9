# Circuit design

The IP is a differential Colpitts LC oscillator. Each side has a PMOS device whose drain is on its
own tank, whose source is on the tap of a C1-C2 MIM divider (n = C1/(C1+C2) = 0.25) and whose gate
is on the other tank. The capacitive feedback gives each side the Colpitts negative resistance
gm/(w^2 C1 C2), and the cross-coupled gates raise the negative conductance at each tank from
gm n(1-n) to gm(1-n^2) and lock the two tanks 180 degrees apart. The tanks are the lumped 1.6 nH
inductors (Q of 10 at 2.4 GHz) returned to vss, the dividers, two varactor sections a side and a
two-bit band bank.

## Blocks

| Block | Contents | Main sizes |
|---|---|---|
| vco_core | pair, dividers, coupling caps, varactors | pfet_01v8_lvt 300/0.35 um a side, C1 0.41 pF, C2 1.22 pF, 2 x 3.2 pF coupling and 2 x 250/0.5 um varactor a side |
| vco_tank | band bank, varactor bias filters, R_b | band caps 0.17 and 0.35 pF with NMOS switches driven from vreg and off drains held at vref, b bias at 13/14 of vreg, 2 Mohm and 10 pF (8 kHz) filters, 2 Mohm R_b per gate |
| vco_tail | PTAT reference with its amplifier, cascoded diode, filtered mirror, cascode bias, cascodes, steering, dummy | two 50 uA branches on a 1:8 weak-inversion pair and 1.3 kohm, 1:36 mirror for about 1.95 mA a side at tt, 170 kohm and 92 pF gate filter (10 kHz), cascode bias a diode drop below vreg filtered near 28 kHz, NMOS steering switches in their own p-wells |
| vco_reg | 5T OTA, PMOS pass, 7:6 divider, Miller compensation | pass pfet_01v8_lvt 640/0.35 um for 4.3 mA at 0.2 V of drop at ss_cold, 2 pF with 2 kohm, 0.2 mA minimum load, 124 pF of MOS decoupling |
| vco_out | PMOS followers, self-biased amplifier, inverter chain with en, duty-cycle corrector | followers on vdd, amplifier and chain on rails filtered near 4 MHz, corrector loop near 10 MHz at tt |
| vco_ind | lumped inductor | 1.6 nH with 2.41 ohm in series at 27 C (Q of 10 at 2.4 GHz), following the kit's metal 5 temperature coefficient, Q near 8.0 at 100 C |

## Varactor bias
Each varactor is an inversion-mode nfet_01v8 with source and drain on vtune. Its gate is coupled to
the tank by a MIM capacitor and biased through its own 2 Mohm R_b, so the varactor sees its gate
bias minus vtune. Because the tanks sit at 0 V DC, neither the regulated rail nor the supply reaches
the gates except through the 8 kHz bias filters. Each side has two sections. Section a is biased
from vref (1.20 V) and section b from 13/14 of vreg (1.30 V), so the two C-V curves are 0.1 V
apart and the sum's peak slope is lower than either section's. Section b sat on vreg itself, 0.2 V
above section a, until its gates reached 1.98 V at ss, 0 C with low R and C.

## Core layout
The core is drawn by layout/vco_core.py (gdstk) in 268 x 73 um. The p side is drawn and mirrored
about the core's vertical axis into the n side, so that the two tanks see the same wiring.

- The pair sits in the middle. Each device is split into two halves of 15 fingers, and the four
  halves sit in their own n-wells in the order A B B A (A is XMp), so the two devices share a
  centroid. Each well is tied to its own source, as the schematic's body connection needs, and a
  shorted dummy finger closes each end of the array.
- C1 sits beside the pair with C2 below it. The coupling capacitors sit outboard with their
  varactors below them, and vss (metal 3) and vtune (metal 2) run along the bottom.
- tp and tn run on metal 5 over the coupling capacitors and C1, where the inductors land.
- Via4 rows on a MIM's top plate keep clear of its via3 rows, because with via4 stacked on the
  via3 array Magic's extraction lost the top plate.

doc/vco_core_layout.png is drawn from the GDS by layout/plot.py (`make layout-plot`). Magic's
extraction (`make extract`) adds a metal 4 to metal 3 overlap capacitance across every MIM plate on
top of the MIM device itself, about 4 percent of each capacitor. We keep it, so the extracted core
may read slightly low in frequency.

## Tail current and the hot inductor
A spiral's loss follows its metal, so the inductor model's 2.41 ohm takes the temperature
coefficient of the kit's metal 5 resistor (3.5e-3/K and -7.5e-7/K^2 about 27 C). At 100 C the loss
is about 24 percent higher and Q falls to about 8.0. With the 1.2 mA sinks of the first build the
core's margin row fell to 1.09 at ff_hot. We regained it with tail current rather than pair width,
because a wider pair adds about 0.3 pF to each tank and code 0 had only about 0.1 pF of room at
ff_hot.

- The cascode bias sits a diode drop below vreg, from a saturated NMOS sink, and is filtered near
  28 kHz, so the mirror and cascodes keep their drain-source voltages when vreg moves and their
  noise stays out of the sinks.
- The regulator's pass device is 640 um wide, for about 4.3 mA at 0.2 V of drop at ss_cold.
- The larger current and swing add about 200 fF of tank capacitance per mA, so the band capacitors
  shrank from 0.27 and 0.54 pF to 0.17 and 0.35 pF. The tune bench prints the room left at the top
  of the corner's band (room_ff), and the project row tuning_room holds it at 60 fF or more.

## Tail current over corners
The 1.8 mA sinks of commit 28c4f24 took their current from vref less a reference device's Vgs over
3.2 kohm, and carried 1.53 mA at ss_cold and 2.17 mA at ff_hot. Forcing vref across the resistor
would leave the resistor's own spread, which is what decides the design here. SKY130's res_high_po
reads 19 percent high at ff, 100 C with high R and C and 16 percent low at ss, 0 C with low R and
C (single operating points of the resistor), and these two crossings sit at the two ends of what
the tank allows.

- At ff, 100 C with high R and C the hot inductor and the high capacitance meet at the bottom of
  code 0, and the core needed about 1.95 mA a sink for a margin of 1.3 there (single core bench
  runs with ideal sinks on the extracted core of commit 590904a). A wider pair or
  smaller C1 and C2 moved the margin by at most 4 percent, because the loss at the bottom of the
  band is mostly the inductor's.
- At ss, 0 C with low R and C the cold inductor gives the largest swing, and code 0's b varactors
  reached 1.979 V to the substrate at 1.92 mA (`make crossings` on commit 86c00d6).

No flat current met both, so the reference is PTAT: vco_tail_bias holds n Ut ln(8), about 73 mV
at tt, across res_high_po, and the current rises with temperature roughly as the inductor's loss
does. The R corner still moves it by about 12 percent either way.

- Two branches of 50 uA, each one finger of a sink with a cascode finger below it, feed two
  nfet_01v8 diodes in weak inversion, 200/0.5 um and eight times that with the resistor in its
  source. A 5T amplifier with 40/4 um lvt inputs holds the two diodes' tops equal.
- The amplifier drives XMx, an NMOS that sinks the current of a third finger, diode-connected
  through its own cascode. That diode's gate (pd) biases both branches and, through the mirror gate
  filter, the sinks, so the ratio to the sinks holds with every finger at the same drain voltage.
  pd is a low-impedance node, and the amplifier's output, with 5 pF of MIM on it, is the loop's one
  slow node. The project rows tail_loop_phase_margin and tail_loop_gain_margin hold the loop (bench
  tailloop, Tian's method with the loop opened at the amplifier's output).
- A start-up device pulls pd down while na is low, because an amplifier offset of one sign would
  hold the zero-current state. The tail_startup rows ramp vdd and vref from zero and compare the
  sinks' current after 150 us with the operating point, at every corner and over 20 mismatch
  samples at tt.
- The PTAT voltage is small, so the amplifier's noise reaches the sinks at about 27 mA/V, and its
  offset at about 1.4 percent per millivolt. The mirror gate filter is 170 kohm and 92 pF, near
  10 kHz, two decades below the 1 MHz offset, and the amplifier's inputs are 40/4 um.
- The current is sized so that the core's margin holds 1.3 at ff, 100 C with high R and C, the
  least current with the hot inductor, and the project rows tail_current_p and tail_current_n hold
  each sink within the range over which the margin and the band's top were shown.
- The b varactors are biased from 13/14 of vreg (1.30 V), 0.1 V below vreg, so that their gates
  stay under 1.98 V on code 0 at ss, 0 C with low R and C, where the PTAT current is 2.18 mA.
- C1 and C2 are 30 percent smaller at the same ratio (0.41 and 1.22 pF), which took about 0.15 pF
  out of each tank. Code 0 keeps 60 fF of room at its top at every corner and crossing, and the
  lowest code still reaches 2.30 GHz at Vtune 0.2 V at the slow ones.

The core's margin row (vco_core configuration) biases the core from the vco_tail schematic on a
stiff vreg, so each corner runs on the current that the tail delivers there, and it now runs at
ff_high_rc too. doc/crossings.md gives every figure at the crossings.

## Duty-cycle corrector
Over mismatch the output path's offsets set the duty's spread. At ss_cold the amplifier's input
pairs and the first inverter gave a sigma of about 1.5 points (doc/failures.md). vco_out therefore
carries a corrector. A 1.5 ns low-pass of clk is compared with half of the chain's rail, an
integrator holds the error, and its output steers a small current out of one of the amplifier's
AC-coupled inputs or the other, which moves their bias apart. The loop crosses over near 10 MHz
at tt and settles in about 100 ns at ss_cold and 40 ns at ff_hot. An activity detector shorts the
integrator and cuts its output while the clock is still, so an operating point with a static clock
cannot leave it at a rail. The corrector's own input pair is 8/2 um, about 0.12 points of duty per
sigma of its offset.

The duty bench reads 150 to 160 ns, after the corrector and the output rails have settled, at a
12 ps step. Duty is a ratio of edge times. At ss_cold and ff_hot an 8 ps run read within 0.015
points of a 2 ps run (single duty runs on commit 28c4f24's circuit), and at the four sign-off
corners a 12 ps run within 0.03 points of an 8 ps one (single runs on commit 6833123's circuit),
schematic output block and extracted core in both.

## Device voltages
Every 1.8 V device that the tank swing reaches must stay within 1.98 V, the highest supply, across
any two terminals. The swing rides on the band switches, the pair, the varactors, the tail's
steering switches and cascodes, and the output block's followers and amplifier inputs.

- The band inverters run from vref and a second inverter stage that drives the switch gates from
  vreg. An off switch's drain sits at 1.20 V with the swing on top, and an on switch's gate at
  1.40 V while the tank current pulls its drain a little under ground.
- The core's steering switches have their gates at vdd, so they sit in their own p-wells inside a
  deep n-well with the body on the source. With the body on vss the pair's source swing coupled
  onto the gate put a little more than the supply across gate and body.
- The varactors' gates are the highest nodes, their bias plus the coupled swing, and they set the
  figure at tt, ss_cold and ff_hot, and the output amplifier's input at ff_high_rc (CI run of commit
  a9152fe). At ss, 0 C with low R and C the b varactors reach 1.935 V on code 0
  (doc/crossings.md).

The stress bench reads every such device by its nets over 150 to 160 ns, on the corner's band and
on code 0 (both switches off), at Vtune 0.2 and 1.2 V. The project row device_stress holds the
largest voltage within 1.98 V at every corner.

## Varactor gate settling
The varactor gates float on 2 Mohm with about 4 pF, so a transient keeps the gate charge it starts
with for microseconds. The swing pulls each gate's mean a few millivolts off its bias until that
charge has moved, and a frequency read within the first few hundred nanoseconds differs from the
settled one. `make settle` starts the gates from their operating point, measures each gate's mean
over the tune bench's window, moves its starting charge by the error, and repeats twice, on the
corner's band. These figures come from that run on the circuit of commit 20799ea (core extracted,
1.2 mA sinks). It was not rerun on the later circuits. The model bench and the pushing bench
settle their own runs, and the tune bench's choice to start from the operating point rests on
this older record.

| Corner | Vtune | gate offset at the start | f settled minus f from the operating point |
|---|---|---|---|
| tt | 0.2 V | 0.6 mV | -0.03 MHz |
| tt | 0.7 V | 6.3 mV | -3.76 MHz |
| tt | 1.2 V | 0.4 mV | -0.01 MHz |
| ff_hot | 0.2 V | 0.5 mV | -0.02 MHz |
| ff_hot | 0.7 V | 5.6 mV | -2.56 MHz |
| ff_hot | 1.2 V | 1.3 mV | -0.12 MHz |

The band ends, which the tuning rows read, move by less than 0.2 MHz, so tune starts from the
operating point. At Vtune 0.7 V the frequency moves by more than 2 MHz, so the pushing bench runs
once from the operating point at each supply and then starts its measured runs from the settled
charge, which leaves every gate's mean within 0.2 mV of its bias. The model's agreement point is
also at 0.7 V, and its bench must start the same way.

## Mismatch
The duty row carries the sign-off's 20 mismatch samples at each corner. To see whether the pair's matching and
the two sides' tanks matter anywhere else, `make mismatch` runs the same 20 fixed seeds through the
top bench at tt, on the circuit of commit 20799ea (core extracted with merged fingers, 1.2 mA
sinks, before the duty corrector). It was not rerun on this circuit. The
frequency at Vtune 0.7 V spreads with a sigma of 1.5 MHz (three sigma 2.361 to 2.370 GHz), the
clock's swing with a sigma of 0.04 points (three sigma 94.8 to 95.1 percent) and the tank
amplitude with a sigma of 2.9 mV. None comes near a limit, so no row is added. Note that the
merged netlist gives each device one mismatch draw, where the per-finger netlist would draw each
finger.

## Extracted netlist
Magic's netlist of the core has every finger as a device of its own (162 MOS devices), which made
each bench about three times slower than the same extraction with the parallel fingers merged.
`make extract` therefore writes Magic's netlist through layout/vco_core_magic.toml and merges
fingers that share model, L and all four nets into one device of nf fingers, adding widths,
junction areas and perimeters (layout/merge_fingers.py). Every capacitance passes unchanged. The
configurations simulate the merged netlist, which signoff requires to match the schematic and
to hold at least half of Magic's capacitance. In single top runs at tt the merged netlist read 2.3650 GHz against 2.3618 GHz
and a tank amplitude 3 percent lower than the per-finger one.

## Behavioural model
model/dibcolpittsvco.va is the model that a PLL designer simulates in place of the transistors. It
has the IP's ports and compiles with OpenVAF (`make model`, build/model/dibcolpittsvco.osdi). Its
equations, one section each in the source, are these.

- The parts of the tank capacitance are P = C_fixed + b0 C_band0 + b1 C_band1 + C_a s(Vtune - V_a) +
  C_b s(Vtune - V_b), where s(x) = (1 - tanh(x / w)) / 2 is each varactor section's share of its
  step and b0, b1 are the band pins read at half the supply. The two sections stand for the gates
  biased from vref and from vreg through the divider, so each midpoint moves with vref by its bias node's gain,
  V_a = V_a0 + g_a (vref - 1.2) and likewise V_b.
- The parts do not add exactly, so C = P + c (P - C_centre)^2, a curvature about the corner's own
  capacitance.
- f0 = 1 / (2 pi sqrt(L C)) + k1 (vdd - V_fit) + k2 (vdd - V_fit)^2 + k_ref (vref - 1.2), with L
  the inductor model's 1.6 nH and V_fit the corner's supply. The capacitances are therefore those
  seen through 1.6 nH, and k_ref carries the rest of vref's reach, such as the tail current.
- The phase is integrated on an internal node with ddt at 2 pi f0, held at zero in the operating
  point. The tank nodes tank_i and tank_q carry twice the envelope times its cosine and sine.
- The envelope follows en through a first-order lag of 7 ns toward A0 + a1 (Vtune - 0.7) +
  a2 (Vtune - 0.7)^2, the tank's peak on each side.
- The clock source is the filtered rail (40 ns, as the output block's rail) times a smooth step
  that is high while cos(phase - shift) is above cos(pi D), so its duty is D and its 10 to 90
  percent edge is the fitted transition. The shift is 2 pi f0 d (vdd - rail), the ripple delay d.
- clk is driven from that source through an output resistance, written as a current so that the
  model has no voltage branch on clk. The resistance and the source's own edge are fitted together
  to the transistors' 10 to 90 and 50 to 90 percent rise times into 50 fF. With an ideal voltage
  and 50 fF straight on clk, ngspice's default integration stopped with "Timestep too small"
  within microseconds.
- vdd draws the fitted supply current.

The model carries no phase noise, draws no current from vtune or vref, and has no dependence of
the amplitude on vdd and no band-switching transient. Its supply current is the same whether en is high or low. Its
start-up lag is a fixed 7 ns, not fitted. `make model-pll` runs the compiled model for 20 us with
50 fF straight on clk and an XSPICE divider behind it at ngspice's default settings, and compares
its cycle count with f0 t from its own equation. A pytest case runs the same for 2 us.

### Fit
The model bench (`python3 -m vco.model_bench`, in CI at every corner) runs the whole IP, with the
extracted core, at nine tuning voltages from 0.2 to 1.2 V on the corner's band, at 1.62, 1.80 and
1.98 V at Vtune 0.7 V, on every other code at 0.7 V, and with vref at 1.25 V at Vtune 0.7 V. Each
point runs once from its operating point and then from the settled varactor gate charge, as the
pushing bench does. The first run gives only the gates' means, so it runs at an 8 ps step, and the
settled one at 2 ps. The lock point has two more settled runs, one to 160 ns at 4 ps for the
clock's duty, edge and the supply current, and one at 2 ps with 20 mV at 50 MHz on both supplies. The bench
also runs points that the fit never sees: Vtune midway between the nine fitted points on the
corner's band, and 0.45 and 0.95 V on each of the other three codes.

- The varactor law is fitted to the band's nine frequencies. The three capacitances are solved
  for exactly at each trial of the midpoints and width, and the search runs over those three.
- The band capacitances and the curvature come from the four codes at 0.7 V with the band's
  nine points, fitted together with the varactor law, and C_fixed is set so that the corner's own
  band keeps its fitted capacitance exactly.
- The vref gains of the two midpoints are those of the two bias nodes between the runs at vref
  1.20 and 1.25 V, and k_ref takes the rest of the frequency step between them.
- Pushing is the parabola through the three supplies, and the amplitude a parabola through the
  band's nine amplitudes.
- The ripple delay is set so that the model's clock carries the same phase modulation at 50 MHz
  as the transistors' clock. The clock's modulation is found with no delay term and with a first
  guess, and the smaller delay that gives the transistors' magnitude is kept. Only the magnitude
  is matched, so the model's sidebands may split differently between upper and lower.

The bench then runs the compiled model at every transistor point, over the band in 0.05 V steps,
at every code's band ends and with the ripple, and prints the model's own f0, Kvco, pushing,
amplitude, duty and ripple modulation beside the transistors' ones, with every fitted parameter.
It writes the corner's model card (a .model line) into its run folder. The row model_agreement
compares the model's frequency at Vtune 0.7 V with the settled transistor run there. Note that
this point is among those fitted, so the row bounds the fit's residual there and the compiled
model's arithmetic, and f_err_worst_pct gives the largest error over every fitted point. The row
model_heldout holds the model within 0.5 percent at the points that the fit never sees. The
curvature's form was chosen after the held-out error of the earlier law was seen (doc/failures.md),
so those points steered the model's form, although none of them enters the fit.

### Figures of the fit
These come from the CI run of commit a9152fe (whole IP, core extracted with merged fingers, the
other blocks on their schematics), from the model bench at each corner on its own band.

| Figure | tt | ss_cold | ff_hot | ff_high_rc |
|---|---|---|---|---|
| transistors' f at Vtune 0.7 V, settled (GHz) | 2.42556 | 2.47287 | 2.39719 | 2.35787 |
| model's f there (GHz) | 2.42598 | 2.47296 | 2.39717 | 2.35760 |
| f_err_pct, the row model_agreement (%) | 0.017 | 0.004 | 0.001 | 0.011 |
| largest error over every fitted point (%) | 0.026, code 1 | 0.035, code 1 | 0.009, code 0 | 0.020, code 0 |
| largest error at the held-out points, the row model_heldout (%) | 0.085, code 3 at 0.95 V | 0.284, code 3 at 0.95 V | 0.202, code 3 at 0.95 V | 0.093, code 3 at 0.95 V |
| df/dvref at Vtune 0.7 V, transistors and model (MHz/V) | -520.5, -520.5 | -575.7, -575.7 | -488.5, -488.5 | -577.1, -577.1 |
| model's Kvco at 0.7 V, and its peak (MHz/V) | 583, 611 at 0.625 V | 632, 669 at 0.575 V | 575, 578 at 0.675 V | 670, 673 at 0.725 V |
| model's pushing over 1.62 to 1.98 V (MHz) | 0.16 | 0.82 | 0.15 | 0.27 |
| clock PM at 50 MHz, transistors' clock and tank (dBc) | -55.4, -67.2 | -50.6, -63.8 | -55.3, -59.7 | -58.4, -74.1 |
| smallest step between codes, the row band_order (%) | 2.06 | 2.42 | 1.70 | 2.29 |

The df/dvref of the model equals the transistors' at the lock point, because the vref point is
fitted. It is smaller than before (-751 MHz/V at tt on commit ee500e1), because the tail's
current no longer comes from vref and section b's bias follows it by 13/12 rather than 7/6. The
largest held-out errors are on code 3, the code furthest from the corner's band, at 0.95 V. We
also compare the model's band ends (`make model-tuning`) with the tune bench's eight transistor
frequencies from the same run. The largest differences are 0.36 percent at tt (code 3 at 1.2 V),
0.64 percent at ss_cold (code 3 at 1.2 V), 0.15 percent at ff_hot (code 3 at 0.2 V) and 0.28
percent at ff_high_rc (code 3 at 1.2 V). Note that these ends lie outside the held-out points, so
the model is less sure at the far codes' ends than the held-out row shows. The transistors' clock
carries 4 to 16 dB more phase modulation from the ripple than the tank does at every corner, so
the output block's followers, not the tank's pushing, set the clock's supply spur.

## Departures from the specification's circuit text
Two departures from the specification's description of the blocks are accepted. Neither changes a
limit.

| The specification says | Built | Reason | Cost |
|---|---|---|---|
| a cascoded NMOS tail mirror | a cascoded PMOS mirror from vreg, feeding a PMOS pair whose inductors return to vss | with NMOS devices and the inductors on vreg, the tank common mode followed vreg and the varactor gates followed it through the coupling capacitors, about 500 MHz/V. With the tanks at 0 V DC, vreg reaches the frequency only through the tail and the 8 kHz bias filters | the pair's sources sit near 0.5 V, so the steering switches are NMOS and the output followers are PMOS |
| a tail gate filter with a corner near 5 MHz | 170 kohm and 92 pF (eight 100/20 um lvt MOS capacitors to vreg), a corner near 10 kHz | at 5 MHz the filter passed the reference diode's and the resistor's noise at 1 MHz offset, times the mirror ratio (then 1:12), and the tail term alone gave -99 dBc/Hz. The PTAT reference's small voltage passes its amplifier's noise at about 27 mA/V, so the corner went from 54 to 10 kHz | about 16,000 um2 of gate area, and a time constant of 16 us, so the tail current settles about 80 us after power-up. Start-up from en does not wait on it, because the tail runs whatever en is |

Other changes from the architecture note:
- The varactor is split into two sections per side on the vref and divided vreg biases, so vco_core has
  four gate ports (vbpa, vbna, vbpb, vbnb) and vco_tank takes vreg.
- vco_reg has a sense pin (vsense), tied to vreg at the load by the top level, so that the
  loop-gain bench can break the loop between force and sense. The top subcircuit is a thin wrapper
  of dibcolpittsvco_open, which brings both pins out, and also the output block's supply (vddout),
  so that the phase-noise bench can read the power of the regulator and core alone.
- The output amplifier's inputs are AC-coupled and biased from its own bias node, because the
  followers' level does not track the amplifier's trip point over corners.
- C1 and C2 are 0.41 and 1.22 pF rather than the first cut's 0.72 and 2.18 pF. The drawn core
  adds about 0.1 pF of wiring beside C1, the layout's other parasitics lowered the band's top by
  about 5 percent, and the 2 mA tail needed more room at the top of code 0.
- vco_tail has no vref port, because its reference is PTAT. Its bias is a subcircuit of its own,
  vco_tail_bias, in the same file, so that the loop-gain bench can open its loop.

## Budgets against the build
The architecture's budgets are design targets, not rows. The first cut's column is read from the
leeson and regloop logs of the CI run of commit 12d3e87 (schematic, 1.2 mA sinks), and this
build's from the same logs of the CI run of commit a9152fe (core extracted, PTAT sinks of about
1.97 mA at tt), both at tt.

| Budget | Target | First cut | This build |
|---|---|---|---|
| core negative conductance over tank loss | 2.5 | 1.6 to 2.0 (gneg times rp, Vtune 0.2 to 1.2 V) | 2.03 to 2.55 |
| tail noise per sink at 1 MHz | 30 pA/rtHz | 16 pA/rtHz | 17.5 pA/rtHz (15.4 to 20.9 over the corners) |
| df/dI of the tail | 20 MHz/mA | 29 to 128 MHz/mA, largest at Vtune 1.2 V | 42 to 93 MHz/mA |
| frequency against vreg | 15 MHz/V | 6 to 43 MHz/V | 2 to 11 MHz/V |
| regulator phase margin | 60 degrees | 72 degrees | 75 degrees |

The core's own row, on the tail's own current, reads 1.94 at tt, 2.10 at ss_cold, 1.52 at ff_hot
and 1.33 at ff_high_rc, where the hot inductor meets the high capacitance, against the 2.0 that the
architecture set at the extremes.

The df/dI and vreg sensitivities come from the amplitude. A change of tail current changes the
swing, and the swing moves the mean voltage of the floating varactor gates and the average
varactor capacitance. The phase-noise row holds with 9 dB to spare at the worst corner and Vtune
(ss_cold), so these are left for the polishing step.
