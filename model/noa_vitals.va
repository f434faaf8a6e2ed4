// noa-vitals behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Amplify one op-amp
// The open-loop output is vout0 + A/(1 + s/(2 pi fp)) times the effective
// input, behind the output resistance rout. The input carries the offset, the
// signed common-mode term and the input-referred noise. Vos is the input that
// holds the output at vout0 while it sources iout0.
`define OPAMP(inp, inn, out, pole, noise, gain, fp, vos, cm_inverse, vcm0, vout0, white, flicker, rout, iout0) \
    V(noise) <+ white_noise(white, "white") + flicker_noise(flicker, 1, "flicker"); \
    I(pole) <+ V(pole) - gain * (V(inp, inn) + vos + V(noise) + (0.5 * (V(inp) + V(inn)) - vcm0) * cm_inverse); \
    I(pole) <+ ddt(V(pole) / (`M_TWO_PI * fp)); \
    I(out, vss) <+ (V(out, vss) - vout0 - V(pole)) / rout - iout0;

// Conduct one resistor with its thermal noise
`define RESISTOR(a, b, r) \
    I(a, b) <+ V(a, b) / r + white_noise(4 * `P_K * $temperature / r, "thermal");

module noa_vitals_model(inp, inn, out, ref, vdd, vss);
    inout inp, inn, out, ref, vdd, vss;
    electrical inp, inn, out, ref, vdd, vss;
    electrical ina, inb, va, vb, np, nn, refo;
    electrical pole1, pole2, pole3, noise1, noise2, noise3;

    // First-stage op-amps A1 and A2
    parameter real a12_gain = 1e4 from (0:inf);
    parameter real a12_fp = 100 from (0:inf);
    parameter real a1_vos = 0;
    parameter real a2_vos = 0;
    parameter real a12_cm_inverse = 0;
    parameter real a12_vcm0 = 0.25;
    parameter real a12_vout0 = 0.25;
    parameter real a12_white = 1e-16 from [0:inf);
    parameter real a12_flicker = 0 from [0:inf);
    parameter real a12_rout = 10e3 from (0:inf);
    parameter real a12_iout0 = 0;

    // Difference op-amp A3
    parameter real a3_gain = 1e4 from (0:inf);
    parameter real a3_fp = 100 from (0:inf);
    parameter real a3_vos = 0;
    parameter real a3_cm_inverse = 0;
    parameter real a3_vcm0 = 0.31;
    parameter real a3_vout0 = 0.6;
    parameter real a3_white = 1e-16 from [0:inf);
    parameter real a3_flicker = 0 from [0:inf);
    parameter real a3_rout = 10e3 from (0:inf);
    parameter real a3_iout0 = 0;

    // Reference buffer
    parameter real buffer_vos = 0;
    parameter real buffer_rout = 10 from (0:inf);
    parameter real ref_resistance = 2e3 from (0:inf);

    // Resistors
    parameter real r = 60e3 from (0:inf);
    parameter real rg = 40e3 from (0:inf);
    parameter real r1p = 9.74e3 from (0:inf);
    parameter real r1n = 9.74e3 from (0:inf);
    parameter real r2p = 48.7e3 from (0:inf);
    parameter real r2n = 48.7e3 from (0:inf);

    analog begin
        // Follow the inputs with gain 1 + 2 r / rg
        `OPAMP(inp, ina, va, pole1, noise1, a12_gain, a12_fp, a1_vos, a12_cm_inverse, a12_vcm0, a12_vout0, a12_white, a12_flicker, a12_rout, a12_iout0)
        `OPAMP(inn, inb, vb, pole2, noise2, a12_gain, a12_fp, a2_vos, a12_cm_inverse, a12_vcm0, a12_vout0, a12_white, a12_flicker, a12_rout, a12_iout0)
        `RESISTOR(va, ina, r)
        `RESISTOR(ina, inb, rg)
        `RESISTOR(inb, vb, r)

        // Take the difference with gain r2 / r1
        `RESISTOR(va, np, r1p)
        `RESISTOR(np, refo, r2p)
        `RESISTOR(vb, nn, r1n)
        `RESISTOR(nn, out, r2n)
        `OPAMP(np, nn, out, pole3, noise3, a3_gain, a3_fp, a3_vos, a3_cm_inverse, a3_vcm0, a3_vout0, a3_white, a3_flicker, a3_rout, a3_iout0)

        // Hold the reference at half the supply
        I(refo, vss) <+ (V(refo, vss) - 0.5 * V(vdd, vss) - 2 * buffer_vos) / buffer_rout;
        `RESISTOR(refo, ref, ref_resistance)
    end
endmodule
