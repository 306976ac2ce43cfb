// Macro view pin test

`timescale 1ns / 1ps

module mautrim_view_pins_tb;

    localparam real MATCH_V = 1.0e-12;

    real inp = 0.9;
    real vref = 0.9;
    real iref = 10.0e-6;
    real out;
    logic [5:0] trim = 6'd0;
    logic gain_high = 1'b0;

    int failures = 0;

    mautrim view (
        .INP(inp), .VREF(vref), .OUT(out), .IREF(iref),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]), .TRIM5(trim[5]),
        .GAIN(gain_high)
    );

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    task automatic expect_out(input string name, input real expected);
        #1;
        if (out != out)
            fail(name, "OUT is not a number");
        else if (magnitude(out - expected) > MATCH_V)
            fail(name, $sformatf("OUT %0.9f V, expected %0.9f V", out, expected));
        else
            $display("pass %s: OUT %0.6f V", name, out);
    endtask

    task automatic expect_not_a_number(input string name);
        #1;
        if (out == out)
            fail(name, $sformatf("OUT %0.6f V, expected not a number", out));
        else
            $display("pass %s: OUT is not a number", name);
    endtask

    initial begin
        // check the model at both gains and three codes
        expect_out("code_0_gain_10", vref + view.GAIN_LOW * view.OFFSET_V);
        trim = 6'b000101;
        expect_out("code_5_gain_10", vref + view.GAIN_LOW * (view.OFFSET_V - 5 * view.STEP_V));
        trim = 6'b111011;
        expect_out("code_minus_5_gain_10", vref + view.GAIN_LOW * (view.OFFSET_V + 5 * view.STEP_V));
        gain_high = 1'b1;
        expect_out("code_minus_5_gain_20", vref + view.GAIN_HIGH * (view.OFFSET_V + 5 * view.STEP_V));
        trim = 6'b100000;
        inp = 0.91;
        expect_out("code_minus_32_gain_20", vref + view.GAIN_HIGH * (0.01 + view.OFFSET_V + 32 * view.STEP_V));

        // clip at the swing of each gain
        inp = 1.2;
        expect_out("clipped_high_gain_20", view.SWING_CENTRE_V + view.SWING_HIGH_VPP / 2);
        gain_high = 1'b0;
        expect_out("clipped_high_gain_10", view.SWING_CENTRE_V + view.SWING_LOW_VPP / 2);
        inp = 0.6;
        expect_out("clipped_low_gain_10", view.SWING_CENTRE_V - view.SWING_LOW_VPP / 2);
        inp = 0.9;
        trim = 6'd0;

        // unknown pins
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            trim[bit_index] = 1'bx;
            expect_not_a_number($sformatf("trim%0d_unknown", bit_index));
            trim[bit_index] = 1'bz;
            expect_not_a_number($sformatf("trim%0d_floating", bit_index));
            trim[bit_index] = 1'b0;
        end
        gain_high = 1'bx;
        expect_not_a_number("gain_unknown");
        gain_high = 1'bz;
        expect_not_a_number("gain_floating");
        gain_high = 1'b0;
        expect_out("pins_known_again", vref + view.GAIN_LOW * view.OFFSET_V);

        // no bias, and an input that is not a number
        iref = 0.0;
        expect_not_a_number("no_bias_current");
        iref = 10.0e-6;
        inp = $bitstoreal(64'h7ff8_0000_0000_0000);
        expect_not_a_number("input_not_a_number");
        inp = 0.9;

        // offset set at run time
        view.offset = 1.0e-3;
        expect_out("offset_set_at_run_time", vref + view.GAIN_LOW * 1.0e-3);

        $display("failures = %0d", failures);
        $display("view pin test finished");
        $finish;
    end

endmodule
