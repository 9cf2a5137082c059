// Behavioural model of lombal in the high range, from the pin RFIN to the mixer load.
`include "constants.vams"
`include "disciplines.vams"

module lombal(rfin, vss, out_p, out_n);
    inout rfin, vss, out_p, out_n;
    electrical rfin, vss, out_p, out_n;
    electrical in1, in2, in3;              // states of the input admittance
    electrical cg1, cg2, cg3, cg4;          // states of the CG branch
    electrical cs1, cs2, cs3, cs4;          // states of the CS branch

    // Every response is rational in s = j f / fn.
    parameter real fn = 1e9 from (0:inf);

    // INPUT ADMITTANCE (S)
    // Y(s) = (c0 + c1 s + c2 s^2) / (1 + d1 s + d2 s^2 + d3 s^3)
    parameter real c0 = 20e-3;
    parameter real c1 = 0;
    parameter real c2 = 0;
    parameter real d1 = 0;
    parameter real d2 = 0;
    parameter real d3 = 0;

    // CG BRANCH, PIN TO out_p
    // H(s) = (b0 + b1 s + b2 s^2 + b3 s^3) / (1 + a1 s + a2 s^2 + a3 s^3 + a4 s^4), then
    // out_p = vdc + u + k2 u^2 + k3 u^3 on the linear response u
    parameter real b0_p = 2.8;
    parameter real b1_p = 0;
    parameter real b2_p = 0;
    parameter real b3_p = 0;
    parameter real a1_p = 0;
    parameter real a2_p = 0;
    parameter real a3_p = 0;
    parameter real a4_p = 0;
    parameter real k2_p = 0;            // 1/V
    parameter real k3_p = 0;            // 1/V^2
    parameter real vdc_p = 0.25;        // V

    // CS BRANCH, PIN TO out_n
    parameter real b0_n = -2.8;
    parameter real b1_n = 0;
    parameter real b2_n = 0;
    parameter real b3_n = 0;
    parameter real a1_n = 0;
    parameter real a2_n = 0;
    parameter real a3_n = 0;
    parameter real a4_n = 0;
    parameter real k2_n = 0;
    parameter real k3_n = 0;
    parameter real vdc_n = 0.25;

    real wn, u_p, u_n;

    analog begin
        wn = 2 * `M_PI * fn;

        // INPUT
        // in1 is v(rfin) through the denominator, in2 and in3 its derivatives in units of wn
        I(in1) <+ V(in1) + d1 * V(in2) + d2 * V(in3) + d3 * ddt(V(in3)) / wn - V(rfin, vss);
        I(in2) <+ V(in2) - ddt(V(in1)) / wn;
        I(in3) <+ V(in3) - ddt(V(in2)) / wn;
        I(rfin, vss) <+ c0 * V(in1) + c1 * V(in2) + c2 * V(in3);

        // CG BRANCH
        I(cg1) <+ V(cg1) + a1_p * V(cg2) + a2_p * V(cg3) + a3_p * V(cg4) + a4_p * ddt(V(cg4)) / wn
            - V(rfin, vss);
        I(cg2) <+ V(cg2) - ddt(V(cg1)) / wn;
        I(cg3) <+ V(cg3) - ddt(V(cg2)) / wn;
        I(cg4) <+ V(cg4) - ddt(V(cg3)) / wn;
        u_p = b0_p * V(cg1) + b1_p * V(cg2) + b2_p * V(cg3) + b3_p * V(cg4);
        V(out_p, vss) <+ vdc_p + u_p + k2_p * u_p * u_p + k3_p * u_p * u_p * u_p;

        // CS BRANCH
        I(cs1) <+ V(cs1) + a1_n * V(cs2) + a2_n * V(cs3) + a3_n * V(cs4) + a4_n * ddt(V(cs4)) / wn
            - V(rfin, vss);
        I(cs2) <+ V(cs2) - ddt(V(cs1)) / wn;
        I(cs3) <+ V(cs3) - ddt(V(cs2)) / wn;
        I(cs4) <+ V(cs4) - ddt(V(cs3)) / wn;
        u_n = b0_n * V(cs1) + b1_n * V(cs2) + b2_n * V(cs3) + b3_n * V(cs4);
        V(out_n, vss) <+ vdc_n + u_n + k2_n * u_n * u_n + k3_n * u_n * u_n * u_n;
    end
endmodule
