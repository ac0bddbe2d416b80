// KHN low-pass section behavioural model
//
// One section of the fourth-order low-pass, with the LP output only. The instance values of
// the low-pass's two sections are written by python3 -m ennet.design.lp4_model_fit.

`include "disciplines.vams"
`include "constants.vams"

module khn_section(VDD, VSS, IBIAS, VCM, IN, LP);
    inout VDD, VSS, IBIAS, VCM, IN, LP;
    electrical VDD, VSS, IBIAS, VCM, IN, LP;
    electrical z;

    // LP f0 and Q at the nominal section bias i_nom
    (* type="instance" *) parameter real f0 = 1e6 from (0:inf);
    (* type="instance" *) parameter real q = 0.70710678 from (0:inf);
    (* type="instance" *) parameter real i_nom = 5.796e-6 from (0:inf);

    // powers of the bias current that f0 follows, below i_nom and from i_nom up
    (* type="instance" *) parameter real alpha_low = 1.0 from [0:inf);
    (* type="instance" *) parameter real alpha_high = 1.0 from [0:inf);

    // gm2/gm1, which the gm2 tail current follows too
    (* type="instance" *) parameter real ratio = 2.0 from (0:inf);

    // gm1 over the section's bias current at i_nom, in 1/V
    (* type="instance" *) parameter real gm_id = 13.0 from (0:inf);

    // IBIAS diode
    (* type="instance" *) parameter real diode_is = 1e-7 from (0:inf);
    (* type="instance" *) parameter real diode_n = 3.0 from (0:inf);

    real nvt, ib, gm1, gm2, it1, it2, c1, c2, ip, iz;

    analog begin
        // IBIAS pin: an NMOS diode to VSS, and the bias it sets
        nvt = diode_n * $vt(300.15);
        ib = max(diode_is * (limexp(V(IBIAS, VSS) / nvt) - 1.0), 1e-12);
        I(IBIAS, VSS) <+ diode_is * (limexp(V(IBIAS, VSS) / nvt) - 1.0);

        // Capacitors are fixed at the nominal bias, so f0 follows the transconductances alone.
        // Both powers give gm_id i_nom at i_nom, so f0 is continuous there.
        c1 = q * gm_id * i_nom / (`M_TWO_PI * f0);
        c2 = ratio * gm_id * i_nom / (q * `M_TWO_PI * f0);
        if (ib < i_nom)
            gm1 = gm_id * i_nom * pow(ib / i_nom, alpha_low);
        else
            gm1 = gm_id * i_nom * pow(ib / i_nom, alpha_high);
        gm2 = ratio * gm1;

        // tail currents, the gm2 tail ratio times the gm1 tail
        it1 = ib;
        it2 = ratio * ib;

        // Each transconductor is a pair: i = I_tail tanh(gm v / I_tail).
        ip = it1 * tanh(gm1 * V(IN, VCM) / it1);
        iz = it2 * tanh(gm2 * V(z, VCM) / it2);

        // node p (pin IN): C1 to VSS, damping and loop
        I(IN, VSS) <+ c1 * ddt(V(IN, VSS));
        I(IN, VCM) <+ ip;
        I(IN, VCM) <+ iz;

        // node z: C2 to VSS, fed by gm1
        I(VCM, z) <+ ip;
        I(z, VSS) <+ c2 * ddt(V(z, VSS));
        I(z, VCM) <+ 1e-12 * V(z, VCM);

        // output, current out of the pin
        I(VCM, LP) <+ iz;
    end
endmodule
