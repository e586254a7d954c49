// Body-driven mirror, behavioural model

// Every parameter with _t1 and _t2 partners is p + p_t1 dT + p_t2 dT^2, dT the temperature less 27 C.
// A fitted set holds the process of the corners it was fitted at in these terms.

`include "disciplines.vams"
`include "constants.vams"

module body_mirror(VDD, VSS, IREF, IN, BODY, OUT);
    inout VDD, VSS, IREF, IN, BODY, OUT;
    electrical VDD, VSS, IREF, IN, BODY, OUT;

    // Reference
    parameter real k = 26 from [1:1000];                // isat over the current into IREF
    parameter real viref = 0.3 from [0:1.5];            // V, IREF above VSS

    // Voltage across the input device, V, against x = itot / isat
    parameter real vin0 = 0.0 from [-2:2];
    parameter real vin0_t1 = 0.0 from [-0.1:0.1];
    parameter real vin0_t2 = 0.0 from [-1e-3:1e-3];
    parameter real vin1 = 0.0 from [-2:2];
    parameter real vin1_t1 = 0.0 from [-0.1:0.1];
    parameter real vin1_t2 = 0.0 from [-1e-3:1e-3];
    parameter real vin2 = 0.0 from [-2:2];
    parameter real vin2_t1 = 0.0 from [-0.1:0.1];
    parameter real vin2_t2 = 0.0 from [-1e-3:1e-3];
    parameter real vin3 = 0.0 from [-2:2];
    parameter real vin3_t1 = 0.0 from [-0.1:0.1];
    parameter real vin3_t2 = 0.0 from [-1e-3:1e-3];

    // Source-well junction of the input device: ln of its saturation current in A, and its ideality
    parameter real lnisd = -60 from [-200:0];
    parameter real lnisd_t1 = 0.0 from [-10:10];
    parameter real lnisd_t2 = 0.0 from [-1:1];
    parameter real nd = 1.5 from [0.5:5];
    parameter real nd_t1 = 0.0 from [-0.1:0.1];
    parameter real nd_t2 = 0.0 from [-1e-3:1e-3];

    // Copy gain over the channel current, g0 + g1 / x + g2 / x^2 + g3 x
    parameter real g0 = 1.0 from [0:3];
    parameter real g0_t1 = 0.0 from [-0.1:0.1];
    parameter real g0_t2 = 0.0 from [-1e-3:1e-3];
    parameter real g1 = 0.0 from [-3:3];
    parameter real g1_t1 = 0.0 from [-0.1:0.1];
    parameter real g1_t2 = 0.0 from [-1e-3:1e-3];
    parameter real g2 = 0.0 from [-3:3];
    parameter real g2_t1 = 0.0 from [-0.1:0.1];
    parameter real g2_t2 = 0.0 from [-1e-3:1e-3];
    parameter real g3 = 0.0 from [-1:1];
    parameter real g3_t1 = 0.0 from [-0.1:0.1];
    parameter real g3_t2 = 0.0 from [-1e-3:1e-3];

    // Compliance, 1 + lam (vds - 1 V) with vds across M2 in V, lam in 1/V
    parameter real lam = 0.0 from [-1:1];
    parameter real lam_t1 = 0.0 from [-0.1:0.1];
    parameter real lam_t2 = 0.0 from [-1e-3:1e-3];

    // Supply, 1 + sv (VDD - 1.2 V), sv in 1/V
    parameter real sv = 0.0 from [-1:1];
    parameter real sv_t1 = 0.0 from [-0.1:0.1];
    parameter real sv_t2 = 0.0 from [-1e-3:1e-3];

    // Bias current drawn from VDD, A
    parameter real ibias = 1e-6 from [0:1e-3];
    parameter real ibias_t1 = 0.0 from [-1e-6:1e-6];
    parameter real ibias_t2 = 0.0 from [-1e-8:1e-8];

    // Range of itot / isat over which the cubic holds; outside it the voltage goes on along its tangent
    parameter real xlow = 0.5 from (0:1];
    parameter real xhigh = 12 from [1:100];

    real dt, iref, isat, ich, ibody, itot, x, xc, vin, slope, gain, comply, supply;
    real c0, c1, c2, c3;

    analog function real at_temp;
        input p, p_t1, p_t2, dt;
        real p, p_t1, p_t2, dt;
        at_temp = p + p_t1 * dt + p_t2 * dt * dt;
    endfunction

    analog begin
        dt = $temperature - 300.15;

        // Reference
        V(IREF, VSS) <+ viref;
        iref = I(IREF, VSS);
        isat = k * max(iref, 1e-12);

        // Body current of the forward-biased junction, and the channel current of IN
        ibody = exp(at_temp(lnisd, lnisd_t1, lnisd_t2, dt))
                * (limexp(V(VDD, BODY) / (at_temp(nd, nd_t1, nd_t2, dt) * $vt)) - 1);
        I(VDD, BODY) <+ ibody;
        ich = I(VDD, IN);
        itot = ich + ibody;
        x = itot / isat;
        xc = min(max(x, xlow), xhigh);
        c0 = at_temp(vin0, vin0_t1, vin0_t2, dt);
        c1 = at_temp(vin1, vin1_t1, vin1_t2, dt);
        c2 = at_temp(vin2, vin2_t1, vin2_t2, dt);
        c3 = at_temp(vin3, vin3_t1, vin3_t2, dt);
        slope = c1 + 2 * c2 * xc + 3 * c3 * xc * xc;
        vin = c0 + c1 * xc + c2 * xc * xc + c3 * xc * xc * xc + slope * (x - xc);
        V(VDD, IN) <+ vin;

        // Output
        gain = at_temp(g0, g0_t1, g0_t2, dt) + at_temp(g1, g1_t1, g1_t2, dt) / xc
               + at_temp(g2, g2_t1, g2_t2, dt) / (xc * xc) + at_temp(g3, g3_t1, g3_t2, dt) * xc;
        comply = 1 + at_temp(lam, lam_t1, lam_t2, dt) * (V(VDD, OUT) - 1.0);
        supply = 1 + at_temp(sv, sv_t1, sv_t2, dt) * (V(VDD, VSS) - 1.2);
        I(VDD, OUT) <+ ich * gain * comply * supply;

        // Bias
        I(VDD, VSS) <+ at_temp(ibias, ibias_t1, ibias_t2, dt);
    end
endmodule
