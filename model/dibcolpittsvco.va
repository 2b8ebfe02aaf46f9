// Behavioural model of the dibcolpittsvco differential Colpitts LC VCO.
`include "constants.vams"
`include "disciplines.vams"

module dibcolpittsvco(vdd, vss, vref, vtune, en, band0, band1, clk);
    inout vdd, vss, vref, vtune, en, band0, band1, clk;
    electrical vdd, vss, vref, vtune, en, band0, band1, clk;
    electrical phase, envelope, tank_i, tank_q, rail;

    // TANK
    parameter real tank_inductance = 1.6e-9 from (0:inf);      // H, the inductor model's value
    parameter real fixed_capacitance = 2.38e-12 from (0:inf);  // F, code 0 with the varactors at their least
    parameter real band0_capacitance = 0.2e-12 from [0:inf);   // F, added by band0
    parameter real band1_capacitance = 0.4e-12 from [0:inf);   // F, added by band1

    // VARACTORS
    // Two sections on their own bias taps, each a step of capacitance that falls as vtune rises.
    parameter real varactor_a_capacitance = 0.78e-12 from [0:inf);  // F, step of section a
    parameter real varactor_a_midpoint = 0.62;                       // V, vtune at its steepest point
    parameter real varactor_b_capacitance = 0.24e-12 from [0:inf);
    parameter real varactor_b_midpoint = 0.84;
    parameter real varactor_width = 0.24 from (0:inf);               // V, shared by both sections

    // The parts do not add: at one vtune the codes miss the sum of their bits, and a band's varactors
    // tune it the more the larger its capacitance. A curvature about the corner's own capacitance
    // carries both.
    parameter real capacitance_curvature = 0;                    // 1/F
    parameter real centre_capacitance = 2.75e-12 from (0:inf);  // F, where the curvature adds nothing

    // REFERENCE
    // Section a is biased from vref and section b from 13/14 of vreg, so each midpoint moves with vref
    // by its own bias node's gain. The rest of the sensitivity is one slope.
    parameter real fit_reference = 1.2 from (0:inf);     // V, vref at which the tuning law holds
    parameter real varactor_a_reference_gain = 1;        // V/V, section a's bias against vref
    parameter real varactor_b_reference_gain = 1.0833;   // V/V, section b's bias (13/14 of vreg, 7/6 of vref)
    parameter real reference_slope = 0;                  // Hz/V of vref beyond the midpoints' shift

    // SUPPLY
    parameter real fit_supply = 1.8 from (0:inf);     // V, vdd at which the tuning law holds
    parameter real pushing_slope = 0;                 // Hz/V at fit_supply
    parameter real pushing_curvature = 0;             // Hz/V^2
    parameter real supply_current = 4.5e-3 from [0:inf);   // A from vdd, en high or low
    // The output block runs from vdd filtered near 4 MHz, which sets the clock's level. Ripple above
    // that moves the clock's edges through the followers on vdd, fitted as one delay at 50 MHz.
    parameter real rail_time = 40e-9 from (0:inf);         // s, time constant of the filtered rail
    parameter real ripple_delay = 0;                       // s/V of vdd less the filtered rail

    // AMPLITUDE
    parameter real amplitude = 0.34 from [0:inf);     // V, peak of each tank at amplitude_vtune
    parameter real amplitude_vtune = 0.7;
    parameter real amplitude_slope = 0;               // V/V
    parameter real amplitude_curvature = 0;           // V/V^2
    parameter real startup_time = 7e-9 from (0:inf);  // s, time constant of the envelope after en rises

    // CLOCK
    parameter real duty = 0.5 from (0:1);                  // share of each period that clk is high
    parameter real clock_transition = 30e-12 from (0:inf); // s, 10 to 90 percent of the unloaded source
    parameter real output_resistance = 500 from (0:inf);   // ohm, behind which the source drives clk
    parameter real logic_width = 0.05 from (0:inf);        // V, smoothing of en, band0 and band1

    real supply, tune, reference, code0, code1, enable, parts, capacitance, frequency, level, running;
    real spread, shift, clock;

    analog begin
        supply = V(vdd, vss);
        tune = V(vtune, vss);
        reference = V(vref, vss) - fit_reference;

        // CONTROL INPUTS, switching at half the supply
        code0 = 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / logic_width));
        code1 = 0.5 * (1 + tanh((V(band1, vss) - supply / 2) / logic_width));
        enable = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / logic_width));

        // TANK CAPACITANCE
        parts = fixed_capacitance + code0 * band0_capacitance + code1 * band1_capacitance
            + varactor_a_capacitance * (1 - tanh((tune - varactor_a_midpoint - varactor_a_reference_gain * reference)
                / varactor_width)) / 2
            + varactor_b_capacitance * (1 - tanh((tune - varactor_b_midpoint - varactor_b_reference_gain * reference)
                / varactor_width)) / 2;
        capacitance = parts + capacitance_curvature * pow(parts - centre_capacitance, 2);

        // FREQUENCY
        frequency = 1 / (`M_TWO_PI * sqrt(tank_inductance * capacitance))
            + pushing_slope * (supply - fit_supply) + pushing_curvature * pow(supply - fit_supply, 2)
            + reference_slope * reference;

        // PHASE
        // The phase is held at zero in the operating point, which has no time to integrate over.
        running = $abstime > 0 ? 1 : 0;
        I(phase) <+ 1e-9 * ddt(V(phase));
        I(phase) <+ -1e-9 * `M_TWO_PI * frequency * running;
        I(phase) <+ (1 - running) * V(phase);

        // AMPLITUDE
        level = amplitude + amplitude_slope * (tune - amplitude_vtune)
            + amplitude_curvature * pow(tune - amplitude_vtune, 2);
        I(envelope) <+ startup_time * ddt(V(envelope));
        I(envelope) <+ V(envelope) - enable * level;

        // TANK, differential voltage tp - tn and its quadrature
        V(tank_i) <+ 2 * V(envelope) * cos(V(phase));
        V(tank_q) <+ 2 * V(envelope) * sin(V(phase));

        // RIPPLE
        I(rail) <+ rail_time * ddt(V(rail));
        I(rail) <+ V(rail) - supply;
        shift = `M_TWO_PI * frequency * ripple_delay * (supply - V(rail));

        // CLOCK
        // clk is high while cos(phase - shift) is above cos(pi duty). The transition's width in
        // cos(phase) follows from its time and the slope of cos(phase) at the threshold.
        spread = clock_transition * sin(`M_PI * duty) * `M_TWO_PI * frequency / 2.2;
        clock = V(rail) * enable * 0.5 * (1 + tanh((cos(V(phase) - shift) - cos(`M_PI * duty)) / spread));

        // The driver is a source behind its resistance. An ideal voltage with a capacitor straight on
        // clk stopped ngspice's default integration at the output's branch within microseconds.
        I(clk, vss) <+ (V(clk, vss) - clock) / output_resistance;
        I(vdd, vss) <+ supply_current;
    end
endmodule
