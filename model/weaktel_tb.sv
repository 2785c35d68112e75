// Self-checking testbench of the WEAKTEL model and its loop measurements, against answers
// known in closed form: a one-pole loop, a two-pole loop, a CM step, and the trim DAC's
// currents. It ends with "model testbench: N checks, N passed" or stops with an error.

`timescale 1ps / 1fs

module weaktel_tb;

    localparam real PI = 3.141592653589793;

    integer checks = 0;
    integer failures = 0;

    task automatic check(input string what, input real value, input real expected, input real tolerance);
        checks = checks + 1;
        if ($abs(value - expected) > tolerance) begin
            failures = failures + 1;
            $display("FAIL %s: %g, expected %g within %g", what, value, expected, tolerance);
        end else begin
            $display("pass %s: %g (expected %g)", what, value, expected);
        end
    endtask

    // One pole: A0 1000, pole 100 kHz, the second pole far beyond the time step
    localparam real A0_ONE = 1000.0;
    localparam real FP1_ONE = 100.0e3;
    weaktel_loop #(.A0(A0_ONE), .FP1(FP1_ONE), .FP2(1.0e15)) one_pole ();

    // Two poles: A0 * FP1 equal to FP2, 100 MHz
    localparam real A0_TWO = 1000.0;
    localparam real FP1_TWO = 100.0e3;
    localparam real FP2_TWO = 100.0e6;
    weaktel_loop #(.A0(A0_TWO), .FP1(FP1_TWO), .FP2(FP2_TWO)) two_pole ();

    // CM: errors of 2, 5 and 12 mV at 0.9, 1.0 and 1.1 V, 5 ns time constant; currents
    localparam real TAU = 5.0e-9;
    localparam real ITEST_MID = 5.0e-6;
    localparam real DAC_FIXED = 24.0;
    localparam real IDD_MID = 60.0e-6;
    localparam real IDD_FIXED = 12.0e-6;
    weaktel_loop #(
        .CM_ERR_0V9(2.0e-3), .CM_ERR_1V0(5.0e-3), .CM_ERR_1V1(12.0e-3), .TAU_CM(TAU),
        .ITEST_MID(ITEST_MID), .DAC_FIXED(DAC_FIXED), .IDD_MID(IDD_MID), .IDD_FIXED(IDD_FIXED)
    ) cm ();

    real frequency, expected, magnitude, phase, tau, start, vod, vocm, a, b, x, scale;
    integer code;
    integer code_list[3] = '{0, 8, 15};

    initial begin
        // One pole: UGBW = FP1 sqrt(A0^2 - 1), phase -90 degrees there
        one_pole.ugbw(frequency);
        expected = FP1_ONE * $sqrt(A0_ONE * A0_ONE - 1.0);
        check("one-pole UGBW (Hz)", frequency, expected, 0.002 * expected);
        one_pole.loop_gain(expected, magnitude, phase);
        check("one-pole |T| at its UGBW", magnitude, 1.0, 0.002);
        check("one-pole phase at its UGBW (deg)", phase, -90.0, 1.0);

        // One pole, closed loop: a step on the injection settles to A0/(1 + A0) of it with the
        // time constant 1/(2 pi FP1 (1 + A0))
        tau = 1.0 / (2.0 * PI * FP1_ONE * (1.0 + A0_ONE));
        #(20.0 * tau * 1.0e12);
        start = one_pole.outp - one_pole.outn;
        one_pole.drive = 10.0e-3;
        #(tau * 1.0e12);
        vod = one_pole.outp - one_pole.outn - start;
        check("one-pole step at one time constant (V)", vod,
              10.0e-3 * A0_ONE / (1.0 + A0_ONE) * (1.0 - $exp(-1.0)), 2.0e-5);
        #(2.0 * tau * 1.0e12);
        vod = one_pole.outp - one_pole.outn - start;
        check("one-pole step at three time constants (V)", vod,
              10.0e-3 * A0_ONE / (1.0 + A0_ONE) * (1.0 - $exp(-3.0)), 2.0e-5);
        one_pole.drive = 0.0;

        // Two poles: |T| = 1 where (1 + f^2/FP1^2)(1 + f^2/FP2^2) = A0^2
        a = 1.0 / (FP1_TWO * FP1_TWO);
        b = 1.0 / (FP2_TWO * FP2_TWO);
        x = (-(a + b) + $sqrt((a + b) * (a + b) - 4.0 * a * b * (1.0 - A0_TWO * A0_TWO))) / (2.0 * a * b);
        expected = $sqrt(x);
        two_pole.ugbw(frequency);
        check("two-pole UGBW (Hz)", frequency, expected, 0.002 * expected);
        two_pole.loop_gain(expected, magnitude, phase);
        check("two-pole phase at its UGBW (deg)", phase,
              -($atan(expected / FP1_TWO) + $atan(expected / FP2_TWO)) * 180.0 / PI, 1.0);

        // CM: settled value on the parabola, then a step from 1.0 to 1.1 V read after one
        // time constant
        cm.settle_cm(0.95, vocm);
        check("CM at VCM_REF 0.95 V (V)", vocm, 0.95 + 3.0e-3, 1.0e-5);
        cm.settle_cm(1.0, vocm);
        check("CM at VCM_REF 1.0 V (V)", vocm, 1.005, 1.0e-5);
        cm.vcm_ref = 1.1;
        #(TAU * 1.0e12);
        check("CM one time constant after a 100 mV step (V)", 0.5 * (cm.outp + cm.outn),
              1.005 + (1.112 - 1.005) * (1.0 - $exp(-1.0)), 2.0e-4);
        cm.settle_cm(1.1, vocm);
        check("CM at VCM_REF 1.1 V (V)", vocm, 1.112, 1.0e-5);

        // Currents at codes 0000, 1000 and 1111
        foreach (code_list[i]) begin
            code = code_list[i];
            cm.trim = code;
            #1;
            scale = (DAC_FIXED + code) / (DAC_FIXED + 8.0);
            check($sformatf("ITEST at code %0d (A)", code), cm.itest, ITEST_MID * scale, 1.0e-12);
            check($sformatf("supply current at code %0d (A)", code), cm.idd,
                  IDD_FIXED + (IDD_MID - IDD_FIXED) * scale, 1.0e-12);
        end

        $display("model testbench: %0d checks, %0d passed", checks, checks - failures);
        if (failures > 0) $fatal(1, "%0d of %0d model checks failed", failures, checks);
        $finish;
    end

endmodule
