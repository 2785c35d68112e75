// The model bench's run: the model at code 1000 in the unity-feedback loop, with the
// parameters that benches/model.tcl measured at the corner (iverilog -P). It prints the loop
// UGBW and phase margin, the settled output CM at VCM_REF of 0.9, 1.0 and 1.1 V, and the
// currents, one "name = value" line each.

`timescale 1ps / 1fs

module weaktel_char #(
    parameter real A0 = 0.0,
    parameter real FP1 = 0.0,
    parameter real FP2 = 0.0,
    parameter real CM_ERR_0V9 = 0.0,
    parameter real CM_ERR_1V0 = 0.0,
    parameter real CM_ERR_1V1 = 0.0,
    parameter real TAU_CM = 0.0,
    parameter real ITEST_MID = 0.0,
    parameter real DAC_FIXED = 0.0,
    parameter real IDD_MID = 0.0,
    parameter real IDD_FIXED = 0.0
) ();

    weaktel_loop #(
        .A0(A0), .FP1(FP1), .FP2(FP2),
        .CM_ERR_0V9(CM_ERR_0V9), .CM_ERR_1V0(CM_ERR_1V0), .CM_ERR_1V1(CM_ERR_1V1),
        .TAU_CM(TAU_CM), .ITEST_MID(ITEST_MID), .DAC_FIXED(DAC_FIXED),
        .IDD_MID(IDD_MID), .IDD_FIXED(IDD_FIXED)
    ) loop ();

    real frequency, magnitude, phase, vocm;

    initial begin
        // Parameters left at zero mean the bench passed none
        if (A0 <= 1.0 || FP1 <= 0.0 || FP2 <= 0.0 || TAU_CM <= 0.0 || ITEST_MID <= 0.0
            || DAC_FIXED <= 0.0 || IDD_MID <= 0.0)
            $fatal(1, "model parameters missing or out of range");

        loop.trim = 4'b1000;
        loop.ugbw(frequency);
        loop.loop_gain(frequency, magnitude, phase);
        $display("ugbw_hz = %.9e", frequency);
        $display("pm_deg = %.6f", 180.0 + phase);

        loop.settle_cm(0.9, vocm);
        $display("vocm_0v9 = %.9e", vocm);
        loop.settle_cm(1.0, vocm);
        $display("vocm_1v0 = %.9e", vocm);
        loop.settle_cm(1.1, vocm);
        $display("vocm_1v1 = %.9e", vocm);

        $display("idd = %.9e", loop.idd);
        $display("itest = %.9e", loop.itest);
        $finish;
    end

endmodule
