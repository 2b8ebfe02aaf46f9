# Design failures

Each note names what failed, why, and what changed. They are kept in the order met. The figures in
them are from single `signoff sim` runs on the schematic made while the failure was being found, at
tt unless a corner is named, and describe the design before its fix.

## Tanks on vreg passed regulator noise to the varactors
With the inductors returned to vreg, the tank common mode followed vreg above the bias resistors'
corner (about 25 kHz), and the MIM-coupled varactor gates followed it by Cc/(Cc+Cv). The frequency
then moved about 500 MHz/V with vreg, against the 15 MHz/V budgeted. We moved to a PMOS pair with
the inductors on vss, so each tank sits at ground and vreg reaches the frequency only through the
cascoded tail and the 8 kHz varactor bias filter.

## Tuning curve centred at 0.6 V
With every varactor gate biased from the 1.20 V reference, the steepest point of the tuning curve
sat near Vtune 0.6 V, and f(0.7 V) was high in its band. The varactor is now split into two
sections on each side, one biased from vref and one from vreg (0.2 V higher), which moves the
centre to about 0.72 V and lowers the peak Kvco.

## Steering switches with no overdrive
The tail's steering switches were first PMOS. With the pair's sources near 0.5 V, their gate drive
was under 0.6 V, the cascodes fell into triode and each sink gave 0.6 mA instead of 1.2 mA. NMOS
switches with their gates at vdd have over 1 V of drive there, and 60 um of width drops 25 mV.

## Tune bench window too short on the lowest band
At code 3 and Vtune 0.2 V the tank runs at 2.04 GHz, and 21 rising crossings after 22 ns need
10.3 ns, past the end of a 32 ns run. The failed measure voided the run. The run is now 36 ns.

## Regulator pass device out of gate drive
A plain pfet_01v8 pass device needed about 1.08 V of source-gate voltage for 3 mA with 0.2 V
of drop at ss_cold, more than the OTA's output could reach. The pass device is a pfet_01v8_lvt
(W 480 um, L 0.35 um), which needs 0.80 V there.

## AM sideband reported twice too large
The AM measurement returned the modulation index m in place of the sideband m/2. Its known-answer
test caught it, and the sideband is now m/2.

## Output amplifier starved with standard-Vt devices
With standard-Vt pairs the PMOS threshold near 0.85 V left the self-biased amplifier 7 uA at its
rail. Its pairs, tails and the followers are lvt.

## Follower level did not track the amplifier's trip point
DC-coupled, the followers' fixed level near 0.7 V stuck clk at ss_cold and gave 94 percent duty at
ff_hot. The amplifier's inputs are AC-coupled and biased from its own bias node.

## Output amplifier slew-limited at ss_cold
At ss_cold the amplifier's output never crossed the first inverter's threshold. Its tails were
widened for more current into the same load.

## First inverter off the amplifier's rail
On the chain's rail the first inverter's threshold did not follow the amplifier's bias point and
cost about 7 points of duty over corners. It runs from the amplifier's rail with an lvt NMOS, and
the two rails' filter legs are stacked so they stay within 30 mV of each other.

## Duty mismatch from the amplifier's offset
The first 20-sample run gave a three-sigma upper bound of 55.5 percent, led by the amplifier pair's
offset. A larger follower and coupling capacitor give a steeper input slope.

## Tail noise through a 5 MHz mirror filter
The first leeson run gave -99.4 dBc/Hz at tt, led by the tail term. Each sink's output noise was
116 pA/rtHz at 1 MHz against 30 budgeted, 81 percent of it from the 16 kohm filter resistor,
because a 5 MHz corner passes its noise, and the diode's, at 1 MHz. The filter is now 32 kohm and
92 pF of lvt MOS capacitance to vreg, a corner near 54 kHz. The corner served the start-up of a
tail that was switched with en, and the tail now runs whatever en is.

## Regulator noise from a small input pair
The regulator's output noise was 58 nV/rtHz at 1 MHz, 81 percent from the 4/1 um input pair's
flicker noise. The pair is now 40/2 um.

## Output coupling settling inside the measurement window
The benches first started the tank with `.ic` on tp and tn. The operating point was then solved
with the tanks held at 0.1 V, which charged the output block's coupling capacitors, and with 50 kohm
bias resistors the offset took about 25 ns to decay. At ss_cold the duty read 42.8 percent at 40 ns
and 51 percent at 140 ns. The bias resistors are now 10 kohm (5 ns), and the benches start the tank
with a 0.1 pC current pulse, which leaves the DC state alone.

## Duty read against vdd/2
The driver runs from a filtered rail 40 to 95 mV below vdd, so a threshold at vdd/2 read the duty
0.5 to 0.7 points low. The duty bench now takes half of the clock's own swing.

## Output follower current moved with vdd
The gate of the followers' current sources followed vdd only partly, so 20 mV of 50 MHz ripple
moved their current and put 7 mV of common mode on the amplifier's inputs. Together with the
ripple left on the output rails it gave a -46 dBc supply spur against -45. The current sources'
gate is now filtered against vdd (50 kohm, 2 pF), and MIM capacitors stacked over the rails' MOS
capacitors lower the rails' corner to about 3.2 MHz. The spur is -54 dBc at tt.

## Swing read with the driver's overshoot, and before the rails settled
The top bench took the clock's swing as its maximum minus its minimum, which counted the driver's
overshoot and gave swings above 100 percent. It now reads the settled levels a quarter period
after each crossing. The output rails also settle with a 50 ns time constant once the tank runs,
so top, duty and power now measure from 150 ns, not 40 ns.

## Extracted core ran about 5 percent low
The first extraction of the drawn core carried about 0.46 pF of wiring on each tank node. About
half is Magic's metal 4 over metal 3 across the MIM plates, the rest the pair's interleaved source
and drain strips and the coupling to the varactor gates. The corner's band then topped out at
2.506 GHz at tt, 2.512 GHz at ff_hot and 2.519 GHz at ss_cold (single `signoff sim` tune runs on
the extracted core), against 2.50 GHz. C1 and C2 shrank from 0.72 and 2.18 pF to 0.58 and 1.74 pF,
which keeps n = 0.25 and moves the band up about 2 percent, to 2.563, 2.564 and 2.591 GHz with
the bottom of each band at least 96 MHz under 2.30 GHz.

## Coupling capacitors lost their top plates in extraction
With via4 drawn straight over a MIM's via3 array, Magic's extraction left the top plate of each
coupling capacitor unconnected, and LVS found the four capacitors floating. The via4 rows now sit
every 4 um on the top plate with the via3 rows kept clear of them.

## Tail noise counted the regulator twice
The phase-noise bench read the tail's output noise with the whole IP around it, so the regulator's
noise reaching the sinks through vreg (about 8 of 16 pA/rtHz at 1 MHz) was counted in the tail
term and again in the vreg term, whose sensitivity run already moves the tail with vreg. The tail
term now comes from a deck of the tail alone on a stiff vreg, 1.8 dB lower at tt (schematic).

## Band switches past the highest supply
At ff_hot on code 0 the off band switches' drains were held at vdd through 100 kohm, and the tank
swing of about 0.35 V rode on them through the band capacitors. Drain to gate read 2.33 V on a
1.8 V device (stress bench at ff_hot, extracted core, unrepaired tank), and vdd moved the drains'
junction capacitance, a pushing path (0.62 MHz at ff_hot against 0.14 MHz after the fix, single
pushing runs). The band inverters now run from vreg. The on switch's gate was then still at the
band pin's vdd while the tank current pulled its drain about 35 mV under ground, which would put
about 2.02 V across it at 1.98 V on any code but 0. A second inverter on vreg now drives the switch
gates, and the switches are 1.4 times wider for the lower drive (15 ohm on at tt and ss_cold).

## Steering switches at the supply
With the stress bench reading the tail, the core's steering switches had their gates at vdd and
their bodies on vss, and the pair's source swing coupled onto the gates. At ff_hot the largest
voltage across them read 1.9797 V against 1.98 V. Running their gate buffer from vreg instead
starved them, because sp sits near 0.55 V. The switch dropped 289 mV at tt and the tail fell to
0.45 mA at ss_cold (operating points, schematic). The two switches now sit in their own p-wells
inside a deep n-well with the body on the source, which drops 24 mV at tt and 51 mV at ss_cold
and leaves vdd minus the source voltage across gate and body.

## Per-finger extraction tripled the run time
Magic's netlist has every finger as a device of its own, 162 MOS devices in the core against 6 in
the schematic. The top bench took 6.9 CPU minutes on it against 2.3 on the same extraction with the
parallel fingers merged, and the whole sign-off run took 36 minutes on 8 cores. `make extract` now
merges parallel fingers (layout/merge_fingers.py) and the configurations simulate that netlist.
It reads 3 MHz higher at tt (2.3650 against 2.3618 GHz) and 3 percent lower in amplitude.

## Schematic fault no longer reached the simulation
The planted coupling-capacitor typo patched the core's schematic, which the benches stopped using
once the core was judged extracted, so function_typical no longer failed on it. The same typo is
now caught by LVS in the core's configuration, and a band-capacitor typo in vco_tank, which stays
schematic, is the planted fault for function_typical.

## Model clock level followed vdd
The first ripple fit set the model's delay term from the transistors' clock modulation alone
(-51.8 dBc at tt) and the model gave -64 dBc. Its clock level then followed vdd, and with an
84 ps edge read at a fixed threshold, 20 mV on the level moved each crossing by about 0.6 ps
against the delay term. In the circuit the clock's level comes from the output block's filtered
rail, so the model's level now comes from a 40 ns filter of vdd, and the delay is fitted against
the model's own modulation with and without the term (model bench, tt, extracted core).

## First fault for the model stopped the oscillator
The first candidate for the fault that moves a figure of the model typed the band1 capacitors ten
times too large. At codes 2 and 3 the switched branch then loaded the tank so much that it did not
oscillate, so the model bench failed rather than printing a figure, and a crash does not count as
a catch. The fault now drops a digit from the band1 capacitors' side (6.4 um for 16.4 um), which
keeps every code running and puts code 2 above code 1.

## Model's measured amplitude and duty overwritten by its parameters
The model bench printed the model's measured tank amplitude and clock duty as amplitude_v and
duty_pct, and then every fitted parameter under its own name and unit, among them amplitude_v and
duty_pct again. The parameters replaced the measured figures, so the model's own amplitude and
duty were never printed, and no row reads either. The measured figures are now tank_amplitude_v
and clock_duty_pct, and the bench stops if a parameter's printed name would replace a figure.

## Duty spread at ss_cold from the amplifier pairs and the first inverter
With its 20 mismatch samples drawn at ss_cold, the duty row's three-sigma bound was 42.3 percent
(nominal 47.6, sigma 1.64 points). We drove the output block alone with an ideal differential sine
in place of the tanks at ss_cold and shifted one device at a time by three sigma of its threshold.
Per sigma of threshold, the amplifier's PMOS inputs moved the duty by 0.70 and 0.66 points, its
NMOS inputs by 0.62 and 0.58, the first inverter's NMOS by 0.44 and its PMOS by 0.39, and every
other device by 0.21 or less. Their sum in power is 1.46 points, close to the sampled sigma. The
amplifier's slow edges at ss_cold turn each offset into a large share of the period. Larger
devices alone would have cost tank load and current, so a duty-cycle corrector now trims all of
these offsets at once. It compares a 1.5 ns low-pass of clk with half of the chain's rail, and an
integrator sets how a small tail current divides between the two AC-coupled inputs, which moves
their bias apart. Its own input pair is 8/2 um, about 0.12 points per sigma. An activity detector shorts the
integrator and cuts its output while the clock is still, so an operating point with a static
clock cannot leave it at a rail.

## Inductor loss at 100 C left the core short of its margin
The inductor model had a fixed 2.41 ohm. With the kit's metal 5 coefficient its loss is about
24 percent higher at 100 C, and at ff_hot the core's row read 1.094 against 1.3 (core bench,
extracted core, 1.2 mA bench bias). A wider pair would have added about 0.3 pF to each tank, more
than code 0 has to spare at ff_hot, so the sinks now give 1.8 mA each (18:1 mirror), and the
regulator's pass device is 640 um wide for about 4.3 mA at 0.2 V of drop at ss_cold. The core bench
read 1.245, 1.278 and 1.309 at ff_hot with 1.6, 1.7 and 1.8 mA of bench bias.

## Tail reference out of saturation
Scaling the tail showed that the lvt reference device sat out of saturation under the diode at
every corner, so the reference current followed vreg. It is now a standard-Vt device, whose larger
Vgs leaves it saturated down to a vreg of about 1.36 V at ss_cold. The cascode bias, which had
come from a second copy of the reference, now sits a diode drop below vreg from a saturated NMOS
sink, so the mirror and the cascodes keep their drain-source voltages when vreg moves.

## Cascode bias noise reached the sinks
Unfiltered, the new cascode bias devices' noise reached each sink through the mirror's low output
resistance, 57 pA/rtHz at 1 MHz against 18 without them, which is over the 30 pA/rtHz budget.
vcas is now filtered near 28 kHz (500 kohm and 11.5 pF to vreg).

## Dummy steering switches lost their drive
With their bodies on vss, the dummy path's steering switches saw the body effect at dum, dropped
0.45 V at ss_cold with en low, and pushed the cascodes out of saturation, so the regulator's load
fell by 10 percent in that state. They now sit in p-wells of their own with the body on dum, as
the core's switches do.

## Larger tail lowered the top of code 1 at tt
At 1.8 mA the pair's larger Cgs and the larger swing on the varactors added about 200 fF of tank
capacitance per mA. Code 1 then topped out at 2.504 GHz at tt, 8 fF of room (tune bench, tt). The
band capacitors shrank from 0.27 and 0.54 pF to 0.17 and 0.35 pF, which leaves 82 fF of room at
tt, 143 fF at ss_cold and 75 fF at ff_hot (single tune runs, core extracted). The steps between
codes fall from about 3.5 to about 2.7 percent of frequency.

## Model missed the codes that it never fitted
Held against transistor runs that the fit never sees, the old tank law missed by 0.67 percent at
tt, 0.71 at ss_cold and 0.77 at ff_hot, worst on the codes furthest from the corner's band. The
codes' capacitances do not add (at tt and 0.7 V, codes 0 and 3 hold 26 fF more than codes 1 and
2), and the varactors tune the higher codes more than the corner's band. A curvature of the summed
capacitance about the corner's own capacitance carries both, fitted with the varactor sections and
the band capacitors from the same points as before. Its circuit cause was not found. Widening the
varactor step with amplitude, and an amplitude term, both made the error larger. Note that the
law was chosen after seeing the held-out error, so those points did steer the model's form,
though none of them enters the fit.

## Model's clock stopped a PLL simulation
With 50 fF straight on the model's ideal clk, a 20 us run with an XSPICE divider behind it stopped
at 2.19 us with "Timestep too small" at the clk branch (tt card). clk is now a source behind an
output resistance fitted to the driver's edge into 50 fF, written as a current so that the model
has no branch on clk, and the same run goes to 20 us. Counting cycles by the last crossing alone
then failed at 1.6e-4 cycles, because at default tolerances single edges scatter by up to 1.8e-4
cycles. `make model-pll` now compares the mean of count minus f0 t over the last 100 edges with
that over the first 100.

## Card read by a stale compiled model
One model run at ff_hot used a new card on an older compiled model. ngspice ignored the unknown
capacitance_curvature with only a warning, and the model's df/dvref read -657.5 against -665.1
MHz/V. The model bench, the model records and `make model-pll` now stop on ngspice's
"unrecognized parameter" warning.

## README's first command failed on a fresh machine
On a clean clone with an empty HOME, `make main` printed the tank figures and then stopped,
because `signoff sim` of the leeson bench needs the compiled model that the configuration loads,
and only the sign-off target built it. CI ran only `make test`, which builds the model first. Every
target that runs `signoff sim` on the configuration now builds the extracted core and the model,
and .ci/run runs `make main` on its clean checkout before `make test`.

## CI over its 30 minutes
With mismatch at three corners, CI took 39 min 18 s on a clean clone of commit 28c4f24, with two
other simulations sharing the machine. Single runs at tt, several at once, showed where the time
went: each of the 63 duty runs took about 67 s, most of it at a 2 ps step waiting 150 ns for the
duty corrector and the output rails, and the model bench took 480 s. The model bench also starts last among the rows, and the
band1 fault reruns it at three corners after every row has ended, so it sat twice on the critical
path. Duty and stress now run at an 8 ps step, because neither reads a frequency (duty moved by at
most 0.015 points and stress by 1 mV against 2 ps, at ss_cold and ff_hot). The model bench runs
its first pass from the operating point at 4 ps, since that pass gives only the gates' means,
stops its fit runs at 25 ns, and runs four transistor points at once. make main's phase-noise run
takes every core, and pytest and the two configurations run side by side. The CI run of commit
ee500e1 took 19 min 29 s with the same rows, corners and samples. The first stress run at 8 ps
failed in its post, because the first saved point fell 4 ps after the window's start, so the run
now keeps points from 149.9 ns.

## Datasheet stopped on mismatch at three corners
make datasheet stopped with "row duty_mismatch has two values at one corner" on the CI run of
commit ee500e1, because the generator took every mismatch row to have its two three-sigma bounds
at tt alone. It now reads two bounds at each corner, takes the typical value from tt's, and plots
one histogram a corner. Its model example also named the CI clone's own folder, so the paths are
now written under a named checkout.

## A flat tail current could not serve both ends of the crossings
With vref forced across the reference resistor, the sinks' current would follow the resistor
alone. SKY130's res_high_po reads 3831 ohm at ff, 100 C with high R and C and 2678 ohm at ss, 0 C
with low R and C against 3206 at tt (single operating points), so the current would be 16 percent
low at the first crossing and 20 percent high at the second. On the core bench the first needs
about 1.95 mA a sink for a margin of 1.3 on code 0 at Vtune 0.2 V (1.239 at 1.8 mA, 1.103 at
1.4 mA, single core bench runs with ideal sinks on the extracted core of commit 590904a), because the hot inductor and the high capacitance meet there. At the
second, code 0's b varactors already read 1.979 V to the substrate at 1.92 mA. No flat current met
both, and 2.37 mA at tt would also have put the power near 12.3 mW. The tail's reference is now
PTAT, n Ut ln(8) over the resistor, so the current rises with temperature as the inductor's loss
does, and the b varactors' bias came down to 13/14 of vreg. Pair width and C1 and C2 were tried
and gave at most 4 percent of margin, because the loss at the bottom of the band is mostly the
inductor's.

## PTAT loop with a high-impedance node inside it
The first PTAT reference had XMnb's gate on na and the amplifier driving the branches' gates
directly. Two nodes in the loop were then high-impedance, nb and the amplifier's output, which the
mirror gate filter's 170 kohm also loaded, and the loop gain crossed unity near 9 MHz with a phase
margin of 6 to 18 degrees (tailloop at five corners). Both reference devices are now diodes, so na
and nb are low-impedance, and the amplifier drives an NMOS that sinks the current of a cascoded
PMOS diode, whose gate feeds the branches and the filter. The amplifier's output is then the loop's
one slow node, with 5 pF on it, and the margin is above 80 degrees. In the same step the loop
gain at DC fell to 7 dB at ff, 100 C with high R and C, because the amplifier's output had to sit
near the branches' gate voltage, about 0.8 V there, at the edge of saturation for its input devices
with their gates near 0.5 V. XMx's gate sits near 0.65 V, inside the amplifier's output range at
every corner.

## Reference offset spread the sinks over mismatch
The PTAT voltage is only about 73 mV at tt, so the amplifier's offset reaches the sinks at about
1.4 percent per millivolt. With 10/1 um input devices and a 2/2 um load mirror the sinks spread from
1.71 to 2.14 mA over the 20 fixed-seed samples at tt (tailstart). With 40/4 um inputs and an 8/8 um
load mirror in strong inversion they spread from 1.84 to 1.99 mA.

## Switch hold rail sagged into the switches
To lower the band switches' drain bias, the first inverters first ran from a 14-unit divider of
vreg. Its Thevenin resistance of about 40 kohm let the off switch's drain hold sag to 0.81 V at
tt, the second inverter's input then sat mid-rail, its switch turned partly on and drew more from
the divider. The first inverters now run from vref, which their static state loads with no DC
current, and the divider sets only the b varactors' bias through 2 Mohm.

## CI at 29 minutes with a fourth corner
With ff, 100 C, high R and C as a sign-off corner, every row without corners runs there too, and
the model-moving fault reruns the model bench at four corners. CI on a clean clone of commit
6833123 took 29 min 18 s (215 CPU minutes), with every row met. Single runs at ss_cold gave the
benches' CPU time: model 688 s, leeson 434 s, tune and start-up 171 s each, stress 89 s, top and
pushing 83 s each, and 27 s for each of the 64 duty runs. The model bench alone, with its fault,
was about 90 CPU minutes. The half-step reruns of top, tune and leeson, which show that the step
does not move a frequency, now run at the typical corner only, and top's reads the tank from 30 ns
so that it stops at 45 ns. Duty runs at 12 ps, start-up ends at 250 ns, and the model bench takes
its first pass at 8 ps and reads the clock from a 4 ps run of its own (model 558 s and leeson 367 s
at ss_cold after the change). CI on commit 80785d8 then took 24 min 39 s (176 CPU minutes), of which
330 s were the faults, because the model-moving fault still ran the whole model bench at four
corners.

## Model bench stopped short of the figure its fault needs
To shorten that fault, the model bench was made to stop after its first pass when a higher code did
not lower the frequency at the lock point (commit 88aa748). With the fault applied it stopped at tt
after 117 CPU seconds, against about 600 for the whole bench, but CI on a clean clone of that
tree failed. signoff takes a fault as caught only when its row's figure goes from pass to fail, and
a bench that stops gives no figure. A figure from the first pass would have been the
transistors', not the model's, and one fault must move a figure of the model, so the bench runs
whole again (commit a9152fe).
