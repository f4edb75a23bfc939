// lna_model: calibrated rumba-front at one corner
`include "constants.vams"
`include "disciplines.vams"

module lna_model(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical gate, inner, source, source_loss, degeneration, drain, drain_loss;

    // drawn passives
    parameter real cbot = 60e-15 from [0:inf);
    parameter real cdc = 9.84e-12 from (0:inf);
    parameter real rb = 30.2e3 from (0:inf);
    parameter real rg = 5.75 from (0:inf);
    parameter real ls = 1.6e-9 from (0:inf);
    parameter real rls = 2.45 from (0:inf);
    parameter real rdeg = 16.0 from (0:inf);
    parameter real cdeg = 9.84e-12 from (0:inf);
    parameter real ld = 5.0e-9 from (0:inf);
    parameter real rld = 9.58 from (0:inf);

    // fitted at the corner
    parameter real cgs = 160e-15 from (0:inf);
    parameter real cp = 155e-15 from [0:inf);
    parameter real gm = 50e-3 from (0:inf);
    parameter real g3 = 0.0;
    parameter real gamma = 1.4 from [0:inf);
    parameter real cd = 300e-15 from [0:inf);
    parameter real gd = 1e-3 from [0:inf);
    parameter real cout = 0.8e-12 from (0:inf);

    real vgs, vlimit;

    analog begin
        vgs = V(inner, source);

        // limit voltage whose tanh has the cubic term g3
        // A bare polynomial folds over before 1 dB of compression once Ls feeds
        // it back, so the cubic term is carried by a tanh of the same slope.
        vlimit = (g3 < 0) ? sqrt(-gm / (3 * g3)) : 1e3;

        // input: pad side of Cdc, Cdc, gate shunt and Rb
        I(rf_in, vss) <+ cbot * ddt(V(rf_in, vss));
        I(rf_in, gate) <+ cdc * ddt(V(rf_in, gate));
        I(gate, vss) <+ cp * ddt(V(gate, vss));
        I(gate, vss) <+ V(gate, vss) / rb;

        // series branch: Rg, Cgs, Ls with its loss, bypassed degeneration
        I(gate, inner) <+ V(gate, inner) / rg;
        I(inner, source) <+ cgs * ddt(vgs);
        V(source, source_loss) <+ ls * ddt(I(source, source_loss));
        I(source_loss, degeneration) <+ V(source_loss, degeneration) / rls;
        I(degeneration, vss) <+ V(degeneration, vss) / rdeg + cdeg * ddt(V(degeneration, vss));

        // channel current, gm vgs + g3 vgs^3 for small vgs
        I(drain, source) <+ gm * vlimit * tanh(vgs / vlimit);

        // output network: Ld with its loss, drain shunt, Cout
        V(drain, drain_loss) <+ ld * ddt(I(drain, drain_loss));
        I(drain_loss, vss) <+ V(drain_loss, vss) / rld;
        I(drain, vss) <+ gd * V(drain, vss) + cd * ddt(V(drain, vss));
        I(drain, rf_out) <+ cout * ddt(V(drain, rf_out));

        // white noise
        I(gate, vss) <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(gate, inner) <+ white_noise(4 * `P_K * $temperature / rg, "rg");
        I(source_loss, degeneration) <+ white_noise(4 * `P_K * $temperature / rls, "rls");
        I(degeneration, vss) <+ white_noise(4 * `P_K * $temperature / rdeg, "rdeg");
        I(drain_loss, vss) <+ white_noise(4 * `P_K * $temperature / rld, "rld");
        I(drain, source) <+ white_noise(4 * `P_K * $temperature * gamma * gm, "channel");
    end
endmodule
