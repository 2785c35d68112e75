// Real-number model of the WEAKTEL macro at one corner. The differential path is a DC gain
// with two real poles, the output CM follows VCM_REF plus its static error through one time
// constant, and the supply and ITEST currents follow the trim DAC. Every parameter comes from
// block simulations at the corner, taken at code 1000.

`timescale 1ps / 1fs

module weaktel #(
    // Differential path at code 1000
    parameter real A0 = 1500.0,
    parameter real FP1 = 50.0e3,
    parameter real FP2 = 500.0e6,

    // Output CM error at VCM_REF of 0.9, 1.0 and 1.1 V, and the CM settling time constant
    parameter real CM_ERR_0V9 = 0.0,
    parameter real CM_ERR_1V0 = 0.0,
    parameter real CM_ERR_1V1 = 0.0,
    parameter real TAU_CM = 10.0e-9,

    // ITEST and supply current at code 1000, the DAC's fixed unit count, and the part of the
    // supply current that does not follow the code
    parameter real ITEST_MID = 22.6e-6,
    parameter real DAC_FIXED = 24.0,
    parameter real IDD_MID = 80.0e-6,
    parameter real IDD_FIXED = 10.0e-6,

    // Time step (s)
    parameter real STEP = 5.0e-12
) (
    input  real        inp,
    input  real        inn,
    input  real        vcm_ref,
    input  logic [3:0] trim,
    output real        outp,
    output real        outn,
    output real        idd,
    output real        itest
);

    localparam real PI = 3.141592653589793;
    localparam real MID_CODE = 8.0;

    // Bias scale: the DAC output is DAC_FIXED + code units against DAC_FIXED + 8 at code 1000.
    // In weak inversion gm follows the current and ro its inverse, so A0 holds while both poles
    // and the CM loop move with the scale.
    real scale, alpha1, alpha2, alpha_cm;
    assign scale    = (DAC_FIXED + trim) / (DAC_FIXED + MID_CODE);
    assign alpha1   = 1.0 - $exp(-2.0 * PI * FP1 * scale * STEP);
    assign alpha2   = 1.0 - $exp(-2.0 * PI * FP2 * scale * STEP);
    assign alpha_cm = 1.0 - $exp(-STEP * scale / TAU_CM);

    // Currents
    assign itest = ITEST_MID * scale;
    assign idd   = IDD_FIXED + (IDD_MID - IDD_FIXED) * scale;

    // Static CM error: the parabola through the three characterised points
    function automatic real cm_error(input real v);
        real x;
        x = (v - 1.0) / 0.1;
        return CM_ERR_1V0
             + 0.5 * (CM_ERR_1V1 - CM_ERR_0V9) * x
             + 0.5 * (CM_ERR_1V1 - 2.0 * CM_ERR_1V0 + CM_ERR_0V9) * x * x;
    endfunction

    // State: the dominant-pole node, the differential output and the output CM
    real v1 = 0.0;
    real vod = 0.0;
    real voc = 0.0;

    // Each pole integrated exactly over one step with its input held
    always #(STEP * 1.0e12) begin
        v1  = v1 + alpha1 * (A0 * (inp - inn) - v1);
        vod = vod + alpha2 * (v1 - vod);
        voc = voc + alpha_cm * (vcm_ref + cm_error(vcm_ref) - voc);
        outp = voc + 0.5 * vod;
        outn = voc - 0.5 * vod;
    end

endmodule
