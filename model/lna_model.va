// lna_model: calibrated rumba-front at one corner
`include "constants.vams"
`include "disciplines.vams"

module lna_model(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical gate, shunt, inner, source, source_loss, degeneration, drain, drain_loss, channel_noise;

    // drawn passives
    parameter real cbot = 60e-15 from [0:inf);
    parameter real cdc = 9.84e-12 from (0:inf);
    parameter real rb = 30.2e3 from (0:inf);
    parameter real rg = 5.75 from (0:inf);
    parameter real ls = 1.6e-9 from (0:inf);
    parameter real rls = 2.45 from (0:inf);
    parameter real rdeg = 16.0 from (0:inf);
    parameter real cdeg = 9.84e-12 from (0:inf);
    parameter real ld = 4.6e-9 from (0:inf);
    parameter real rld = 8.82 from (0:inf);

    // gate shunt, rsh holding RSH and the switch's on-resistance at tt
    parameter real csh = 2.07e-12 from (0:inf);
    parameter real rsh = 432.0 from (0:inf);

    // mode, and the share of the channel current that reaches the drain in low gain
    parameter integer low_gain = 0 from [0:1];
    parameter real share = 1.0 from (0:1];

    // fitted at the corner
    parameter real cgs = 160e-15 from (0:inf);
    parameter real cp = 155e-15 from [0:inf);
    parameter real gm = 50e-3 from (0:inf);
    parameter real g3 = 0.0;
    parameter real gamma = 1.4 from [0:inf);
    parameter real cd = 300e-15 from [0:inf);
    parameter real gd = 1e-3 from [0:inf);
    parameter real cout = 0.65e-12 from (0:inf);

    real vgs, vlimit, id, reach;

    analog begin
        vgs = V(inner, source);

        // limit voltage whose tanh has the cubic term g3
        // A bare polynomial folds over before 1 dB of compression once Ls feeds
        // it back, so the cubic term is carried by a tanh of the same slope.
        vlimit = (g3 < 0) ? sqrt(-gm / (3 * g3)) : 1e3;
        id = gm * vlimit * tanh(vgs / vlimit);
        reach = low_gain ? share : 1.0;

        // input: pad side of Cdc, Cdc, gate shunt and Rb
        I(rf_in, vss) <+ cbot * ddt(V(rf_in, vss));
        I(rf_in, gate) <+ cdc * ddt(V(rf_in, gate));
        I(gate, vss) <+ cp * ddt(V(gate, vss));
        I(gate, vss) <+ V(gate, vss) / rb;

        // switched gate shunt: Csh, then Rsh and the switch's on-resistance
        // Csh is left out in high gain, where the open switch leaves the shunt
        // node on Rsh alone, so the node keeps a DC path.
        I(gate, shunt) <+ low_gain * csh * ddt(V(gate, shunt));
        I(shunt, vss) <+ V(shunt, vss) / rsh;

        // series branch: Rg, Cgs, Ls with its loss, bypassed degeneration
        I(gate, inner) <+ V(gate, inner) / rg;
        I(inner, source) <+ cgs * ddt(vgs);
        V(source, source_loss) <+ ls * ddt(I(source, source_loss));
        I(source_loss, degeneration) <+ V(source_loss, degeneration) / rls;
        I(degeneration, vss) <+ V(degeneration, vss) / rdeg + cdeg * ddt(V(degeneration, vss));

        // channel current, gm vgs + g3 vgs^3 for small vgs
        // In low gain M3 takes the rest of it from its own drain, whose MIM
        // and 10 ohm to the feed make it an AC ground, so it returns from vss.
        I(drain, source) <+ reach * (id + V(channel_noise, vss));
        I(vss, source) <+ (1 - reach) * (id + V(channel_noise, vss));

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
        I(shunt, vss) <+ white_noise(4 * `P_K * $temperature / rsh, "rsh");

        // channel noise on a node of 1 S, so that it splits with the signal
        I(channel_noise, vss) <+ V(channel_noise, vss);
        I(channel_noise, vss) <+ white_noise(4 * `P_K * $temperature * gamma * gm, "channel");
    end
endmodule
