`include "disciplines.vams"
`include "constants.vams"

module jelra_vco(vtune, outp, outn, cycles);
    inout vtune, outp, outn, cycles;
    electrical vtune, outp, outn, cycles;

    // frequency against vtune for one band, as a cubic about vmid
    parameter real f0 = 4.80e9 from (0:inf);
    parameter real vmid = 0.9;
    parameter real k1 = 125e6 from (0:inf);
    parameter real k2 = 0;
    parameter real k3 = -40e6;

    parameter real cin = 0.2e-12 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real sharpness = 4 from (0:inf);

    // the phase node carries this current per hertz, so its currents stay near milliamperes
    parameter real scale = 1e-12 from (0:inf);

    real x, frequency, wave;

    analog begin
        x = V(vtune) - vmid;
        frequency = f0 + x * (k1 + x * (k2 + x * k3));

        I(vtune) <+ ddt(cin * V(vtune));

        // phase integrator in cycles
        // V(cycles) has no DC path of its own, so the deck must set it with .ic
        I(cycles) <+ scale * ddt(V(cycles));
        I(cycles) <+ -scale * frequency;

        wave = tanh(sharpness * sin(2 * `M_PI * V(cycles)));
        V(outp) <+ 0.5 * vdd * (1 + wave);
        V(outn) <+ 0.5 * vdd * (1 - wave);
    end
endmodule
