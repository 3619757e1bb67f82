`include "disciplines.vams"
`include "constants.vams"

module jelra_vco(vtune, en, fine, b0, b1, b2, b3, outp, outn, cycles);
    inout vtune, en, fine, b0, b1, b2, b3, outp, outn, cycles;
    electrical vtune, en, fine, b0, b1, b2, b3, outp, outn, cycles;

    // tank: 1/(2 pi f)^2 = l (c0 + code cstep + cvar(vtune))
    parameter real l = 1e-9 from (0:inf);
    parameter real c0 = 1e-12 from (0:inf);
    parameter real cstep = 1e-14 from [0:inf);
    parameter real a1 = 0;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real vmid = 0.9;
    parameter real span = 0.55 from (0:inf);

    parameter real cin = 0.2e-12 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real logic_gain = 20 from (0:inf);

    // the phase node carries this current per hertz, so its currents stay near milliamperes
    parameter real scale = 1e-12 from (0:inf);

    // time step while fine is high (the detector's edges matter) and while it is low (edges are only counted)
    parameter real fine_step = 4e-12 from (0:inf);
    parameter real coarse_step = 20e-12 from (0:inf);

    real x, inside, cvar, slope, code, enable, total, frequency, wave;

    analog begin
        // cvar is the fitted polynomial inside the window and its tangent outside
        x = (V(vtune) - vmid) / span;
        inside = min(max(x, -1.0), 1.0);
        cvar = inside * (a1 + inside * (a2 + inside * (a3 + inside * (a4 + inside * a5))));
        slope = a1 + inside * (2 * a2 + inside * (3 * a3 + inside * (4 * a4 + inside * 5 * a5)));
        cvar = cvar + slope * (x - inside);

        code = 0.5 * (1 + tanh(logic_gain * (V(b0) / vdd - 0.5)))
             + 1.0 * (1 + tanh(logic_gain * (V(b1) / vdd - 0.5)))
             + 2.0 * (1 + tanh(logic_gain * (V(b2) / vdd - 0.5)))
             + 4.0 * (1 + tanh(logic_gain * (V(b3) / vdd - 0.5)));
        enable = 0.5 * (1 + tanh(logic_gain * (V(en) / vdd - 0.5)));

        total = max(c0 + code * cstep + cvar, 0.05 * c0);
        frequency = enable / (2 * `M_PI * sqrt(l * total));

        I(vtune) <+ ddt(cin * V(vtune));

        // phase integrator in cycles
        // V(cycles) has no DC path of its own, so the deck must set it with .ic
        I(cycles) <+ scale * ddt(V(cycles));
        I(cycles) <+ -scale * frequency;

        wave = tanh(sharpness * sin(2 * `M_PI * V(cycles)));
        V(outp) <+ 0.5 * vdd * (1 + wave);
        V(outn) <+ 0.5 * vdd * (1 - wave);

        // the divider's input bridge posts an edge at the first time point past the crossing, so the step
        // sets the feedback edge's timing error
        $bound_step(V(fine) > 0.5 * vdd ? fine_step : coarse_step);
    end
endmodule
