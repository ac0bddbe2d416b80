// KHN biquad behavioural model
//
// Fitted at tt and 27 C to the extracted biquad. The fitted tables and constants are in
// khn_biquad_fit.vams, written by python3 -m ennet.design.model_fit, which names the runs.

`include "disciplines.vams"
`include "constants.vams"

module khn_biquad(VDD, VSS, IBIAS, VCM, IN, LP, BP, HP);
    inout VDD, VSS, IBIAS, VCM, IN, LP, BP, HP;
    electrical VDD, VSS, IBIAS, VCM, IN, LP, BP, HP;
    electrical z, zr, pl, zl;

    // scale of both transconductances, so a test can move f0 on its own
    parameter real f0_scale = 1.0 from (0:inf);

    // time constant of the lag nodes' fixed capacitance
    parameter real lag_tau = 1e-8 from (0:inf);

    real ib, lnib, gm1, gm2, wp, r2, it1, it2, vp, vz, nvt;

`include "khn_biquad_fit.vams"

    analog begin
        // IBIAS pin: an NMOS diode to VSS, and the bias it sets
        nvt = diode_n * $vt(300.15);
        I(IBIAS, VSS) <+ diode_is * (limexp(V(IBIAS, VSS) / nvt) - 1.0);
        ib = max(diode_is * (limexp(V(IBIAS, VSS) / nvt) - 1.0), 1e-12);
        lnib = ln(ib);

        // transconductances, mirror poles and C2's series resistance at this bias
        `khn_fit_tables
        gm1 = f0_scale * gm1;
        gm2 = 2.0 * gm1;
        it1 = ib;
        it2 = 2.0 * ib;

        // Mirror poles: each stage's outputs lag its input by one pole. The pole sets a
        // conductance against a fixed capacitance, since a charge that moves with the bias
        // stops the transient at its first step.
        I(pl, VCM) <+ wp * lag_tau * (V(pl, VCM) - V(IN, VCM));
        I(pl, VCM) <+ lag_tau * ddt(V(pl, VCM));
        I(zl, VCM) <+ wp * lag_tau * (V(zl, VCM) - V(z, VCM));
        I(zl, VCM) <+ lag_tau * ddt(V(zl, VCM));
        vp = V(pl, VCM);
        vz = V(zl, VCM);

        // node p (pin IN): C1 to HP, the damping copy and the loop
        I(IN, HP) <+ c1 * ddt(V(IN, HP));
        I(IN, VCM) <+ it1 * tanh(gm1 * vp / it1);
        I(IN, VCM) <+ it2 * tanh(gm2 * vz / it2);

        // node z: C2 to VSS through the wiring's resistance, fed by gm1
        I(VCM, z) <+ it1 * tanh(gm1 * vp / it1);
        I(z, zr) <+ c2 * ddt(V(z, zr));
        I(zr, VSS) <+ V(zr, VSS) / r2;
        I(z, VCM) <+ 1e-12 * V(z, VCM);

        // feed-forward capacitor from p to z
        I(IN, z) <+ cff * ddt(V(IN, z));

        // outputs, current out of the pin, limited near the tail currents
        I(VCM, BP) <+ it1 * tanh(gm1 * vp / it1);
        I(VCM, LP) <+ it2 * tanh(gm2 * vz / it2);

        // supply current besides IBIAS
        I(VDD, VSS) <+ supply_scale * pow(ib, supply_power);

        // LP noise, put in at node p so that it reaches LP through the filter
        I(IN, VCM) <+ white_noise(noise_white, "white");
        I(IN, VCM) <+ flicker_noise(noise_flicker, 1.0, "flicker");
    end
endmodule
