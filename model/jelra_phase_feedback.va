`include "disciplines.vams"
`include "constants.vams"

module jelra_phase_feedback(vtune, vss, fbdrive, clkdrive, excess);
    inout vtune, vss, fbdrive, clkdrive, excess;
    electrical vtune, vss, fbdrive, clkdrive, excess;

    // oscillator frequency against vtune for the lock band, a cubic about vfit
    parameter real f0 = 4.80e9 from (0:inf);
    parameter real vfit = 0.9;
    parameter real k1 = 125e6;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real vlow = 0.2;
    parameter real vhigh = 1.6;

    parameter real divide = 30 from [16:31];
    parameter real fref = 160e6 from (0:inf);
    parameter real cin = 0.5e-12 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);

    // feedback pulse: high over the first share of each divided cycle
    parameter real pulse = 0.056 from (0:0.5);
    parameter real sharpness = 400 from (0:inf);

    // counter clock: high over half a cycle, starting this share of a cycle after the feedback edge
    parameter real clock_lag = 0.3 from [0:1);
    parameter real clock_sharpness = 40 from (0:inf);

    // divided phase at time zero, in cycles
    parameter real phase0 = 0;

    real x, frequency, phase, level;

    analog begin
        x = min(max(V(vtune, vss), vlow), vhigh) - vfit;
        frequency = f0 + x * (k1 + x * (k2 + x * k3));

        I(vtune, vss) <+ ddt(cin * V(vtune, vss));

        // V(excess) holds the divided phase beyond fref * t, in cycles, so the node stays small and its
        // tolerance stays fine; the drive starts after time zero because the node has no DC path of its own
        I(excess) <+ ddt(V(excess));
        I(excess) <+ 1e-12 * (V(excess) - phase0);
        if ($abstime > 0)
            I(excess) <+ -(frequency / divide - fref);

        phase = fref * $abstime + V(excess);
        level = cos(2 * `M_PI * (phase - pulse / 2)) - cos(`M_PI * pulse);
        V(fbdrive, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * level));
        V(clkdrive, vss) <+ 0.5 * vdd * (1 + tanh(clock_sharpness * sin(2 * `M_PI * (phase - clock_lag))));
    end
endmodule
