`include "disciplines.vams"
`include "constants.vams"

// The oscillator of one band as an ideal clock at the divider's input: the fitted tuning curve of the band,
// the measured vtune input capacitance, and a full-swing clock with short edges. It stands in for the VCO and
// the clock buffer where a run exchanges only those two blocks.
module jelra_carrier(vtune, vss, ck, excess);
    inout vtune, vss, ck, excess;
    electrical vtune, vss, ck, excess;

    // oscillator frequency against vtune for the band, a cubic about vfit
    parameter real f0 = 4.80e9 from (0:inf);
    parameter real vfit = 0.9;
    parameter real k1 = 125e6;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real vlow = 0.2;
    parameter real vhigh = 1.6;

    // the phase is kept as the excess over nominal * t, nominal = divide * fref
    parameter real divide = 30 from [16:31];
    parameter real fref = 160e6 from (0:inf);
    parameter real cin = 0.5e-12 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);

    // 3 gives edges of about 15 ps (20 to 80 %) at 4.8 GHz and a flat top and bottom
    parameter real sharpness = 3 from (0:inf);

    // carrier phase at time zero, in cycles
    parameter real phase0 = 0;

    real x, frequency, phase;

    analog begin
        x = min(max(V(vtune, vss), vlow), vhigh) - vfit;
        frequency = f0 + x * (k1 + x * (k2 + x * k3));

        I(vtune, vss) <+ ddt(cin * V(vtune, vss));

        // V(excess) holds the carrier phase beyond divide * fref * t, in cycles; the drive starts after time zero
        // because the node has no DC path of its own
        I(excess) <+ ddt(V(excess));
        I(excess) <+ 1e-12 * (V(excess) - phase0);
        if ($abstime > 0)
            I(excess) <+ -(frequency - divide * fref);

        phase = divide * fref * $abstime + V(excess);
        V(ck, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * phase)));
    end
endmodule
