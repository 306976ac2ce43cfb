// mautrim behavioural view

`timescale 1ns / 1ps

module mautrim #(
    // mean untrimmed input offset at tt, 50 mismatch samples (sign-off run on revision cdb800b, extracted leaves)
    parameter real OFFSET_V = -158.0e-6,
    // input-referred trim step at tt (datasheet run on revision cdb800b, extracted leaves)
    parameter real STEP_V = 266.1e-6,
    // DC closed-loop gain at tt, GAIN low and high (sign-off run on revision cdb800b, extracted leaves)
    parameter real GAIN_LOW = 9.974,
    parameter real GAIN_HIGH = 19.892,
    // typical output swing for -60 dB THD about 0.9 V, GAIN low and high (datasheet run on revision cdb800b,
    // extracted leaves)
    parameter real SWING_CENTRE_V = 0.9,
    parameter real SWING_LOW_VPP = 1.24,
    parameter real SWING_HIGH_VPP = 1.17
) (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS,
`endif
    input real INP,
    input real VREF,
    output real OUT,
    input real IREF,
    input wire TRIM0,
    input wire TRIM1,
    input wire TRIM2,
    input wire TRIM3,
    input wire TRIM4,
    input wire TRIM5,
    input wire GAIN
);

    // A real cannot hold x, so OUT is a quiet NaN while a TRIM or GAIN pin is x or z or IREF carries
    // no current. Test for it with OUT != OUT.
    localparam logic [63:0] NOT_A_NUMBER = 64'h7ff8_0000_0000_0000;

    // input offset of the part, which a testbench may set at run time
    real offset = OFFSET_V;

    // two's complement code, TRIM5 the sign
    wire signed [5:0] code = {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
    wire valid = !$isunknown({code, GAIN}) && IREF > 0.0;

    real gain;
    real half_swing;
    real linear;

    // amplify the offset left at the code
    // The cast is real'() because Icarus 13 converts a signed operand of $itor as unsigned in a
    // continuous assignment.
    assign gain = GAIN ? GAIN_HIGH : GAIN_LOW;
    assign linear = VREF + gain * (INP - VREF + offset - real'(code) * STEP_V);

    // clip to the output swing
    // The swing for -60 dB THD is the widest output that the datasheet gives. Its operating range of
    // 0.4 V to 1.4 V is narrower, and a NaN fails both compares, so it passes through.
    assign half_swing = (GAIN ? SWING_HIGH_VPP : SWING_LOW_VPP) / 2.0;
    assign OUT = !valid ? $bitstoreal(NOT_A_NUMBER)
               : linear > SWING_CENTRE_V + half_swing ? SWING_CENTRE_V + half_swing
               : linear < SWING_CENTRE_V - half_swing ? SWING_CENTRE_V - half_swing
               : linear;

endmodule
