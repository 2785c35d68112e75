// The model in the unity-feedback loop of the loopgain bench: each output onto the opposite
// input, with a differential test source in series with the feedback. The tasks measure the
// loop gain by that voltage injection, the loop UGBW, and the settled output CM.

`timescale 1ps / 1fs

module weaktel_loop #(
    parameter real A0 = 1500.0,
    parameter real FP1 = 50.0e3,
    parameter real FP2 = 500.0e6,
    parameter real CM_ERR_0V9 = 0.0,
    parameter real CM_ERR_1V0 = 0.0,
    parameter real CM_ERR_1V1 = 0.0,
    parameter real TAU_CM = 10.0e-9,
    parameter real ITEST_MID = 22.6e-6,
    parameter real DAC_FIXED = 24.0,
    parameter real IDD_MID = 80.0e-6,
    parameter real IDD_FIXED = 10.0e-6,
    parameter real STEP = 5.0e-12
) ();

    localparam real PI = 3.141592653589793;
    localparam real STEP_PS = STEP * 1.0e12;

    // Injection: 1 mV, settled over 5 cycles and read over the next 10
    localparam real AMPLITUDE = 1.0e-3;
    localparam real SETTLE_CYCLES = 5.0;
    localparam real MEASURE_CYCLES = 10.0;

    // UGBW search: a factor of 4 either side of A0 * FP1, halved in log frequency 14 times
    localparam real BRACKET = 4.0;
    localparam integer HALVINGS = 14;

    real inp, inn, outp, outn, idd, itest;
    real vcm_ref = 1.0;
    real drive = 0.0;
    logic [3:0] trim = 4'b1000;

    weaktel #(
        .A0(A0), .FP1(FP1), .FP2(FP2),
        .CM_ERR_0V9(CM_ERR_0V9), .CM_ERR_1V0(CM_ERR_1V0), .CM_ERR_1V1(CM_ERR_1V1),
        .TAU_CM(TAU_CM), .ITEST_MID(ITEST_MID), .DAC_FIXED(DAC_FIXED),
        .IDD_MID(IDD_MID), .IDD_FIXED(IDD_FIXED), .STEP(STEP)
    ) dut (
        .inp(inp), .inn(inn), .vcm_ref(vcm_ref), .trim(trim),
        .outp(outp), .outn(outn), .idd(idd), .itest(itest)
    );

    assign inp = outn + 0.5 * drive;
    assign inn = outp - 0.5 * drive;

    // Samples sit half a step after the model's updates, so that none races one
    task automatic align;
        real phase;
        phase = $realtime - STEP_PS * $floor($realtime / STEP_PS);
        if (phase <= 0.5 * STEP_PS) #(0.5 * STEP_PS - phase);
        else #(1.5 * STEP_PS - phase);
    endtask

    // Loop gain T = vod / vid at one frequency (Middlebrook voltage injection), from the
    // Fourier sums of both over whole cycles
    task automatic loop_gain(input real frequency, output real magnitude, output real phase_deg);
        integer settle, count, n;
        real omega, t, vod, vid;
        real out_sin, out_cos, in_sin, in_cos;

        omega = 2.0 * PI * frequency;
        settle = $rtoi(SETTLE_CYCLES / (frequency * STEP));
        count = $rtoi(MEASURE_CYCLES / (frequency * STEP) + 0.5);
        out_sin = 0.0;
        out_cos = 0.0;
        in_sin = 0.0;
        in_cos = 0.0;

        align;
        for (n = 0; n < settle + count; n = n + 1) begin
            #(STEP_PS);
            t = n * STEP;
            drive = AMPLITUDE * $sin(omega * t);
            #0;
            if (n >= settle) begin
                vod = outp - outn;
                vid = inp - inn;
                out_sin = out_sin + vod * $sin(omega * t);
                out_cos = out_cos + vod * $cos(omega * t);
                in_sin = in_sin + vid * $sin(omega * t);
                in_cos = in_cos + vid * $cos(omega * t);
            end
        end
        drive = 0.0;

        magnitude = $sqrt(out_sin * out_sin + out_cos * out_cos)
                  / $sqrt(in_sin * in_sin + in_cos * in_cos);
        phase_deg = ($atan2(out_cos, out_sin) - $atan2(in_cos, in_sin)) * 180.0 / PI;
        while (phase_deg > 180.0) phase_deg = phase_deg - 360.0;
        while (phase_deg <= -180.0) phase_deg = phase_deg + 360.0;
    endtask

    // Frequency where |T| falls through 1, by halving the bracket in log frequency
    task automatic ugbw(output real frequency);
        real low, high, middle, magnitude, phase;

        align;
        low = A0 * FP1 * dut.scale / BRACKET;
        high = A0 * FP1 * dut.scale * BRACKET;
        loop_gain(low, magnitude, phase);
        if (magnitude <= 1.0)
            $fatal(1, "loop gain %g at %g Hz, the bottom of the UGBW bracket", magnitude, low);
        loop_gain(high, magnitude, phase);
        if (magnitude >= 1.0)
            $fatal(1, "loop gain %g at %g Hz, the top of the UGBW bracket", magnitude, high);

        repeat (HALVINGS) begin
            middle = $sqrt(low * high);
            loop_gain(middle, magnitude, phase);
            if (magnitude > 1.0) low = middle;
            else high = middle;
        end
        frequency = $sqrt(low * high);
    endtask

    // Output CM after 30 CM time constants at one VCM_REF
    task automatic settle_cm(input real level, output real vocm);
        align;
        vcm_ref = level;
        repeat ($rtoi(30.0 * TAU_CM / (dut.scale * STEP))) #(STEP_PS);
        vocm = 0.5 * (outp + outn);
    endtask

endmodule
