// Trim SAR against the macro view

`timescale 1ns / 1ps

module mautrim_view_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int START_LATENCY_MAX = 4;
    localparam int SEARCH_CYCLES_MAX = 6 * 64 + 16;
    localparam int CODE_MIN = -32;
    localparam int CODE_MAX = 31;
    localparam int CASE_COUNT = 15;

    // inputs shorted at the common mode, bias from IREF
    localparam real COMMON_MODE_V = 0.9;
    localparam real BIAS_A = 10.0e-6;

    // comparator threshold on V(OUT) - V(VREF), ten times 125 uV below zero
    localparam real THRESHOLD_V = -10 * 125.0e-6;

    // OUT is read back to the input through the view's gain, so the residuals agree to rounding
    localparam real MATCH_V = 1.0e-9;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic gain_high = 1'b0;
    logic cmp;
    logic [5:0] trim;
    logic busy;
    logic done;

    real inp = COMMON_MODE_V;
    real vref = COMMON_MODE_V;
    real iref = BIAS_A;
    real out;

    int failures = 0;
    int unknown_count = 0;
    logic watching = 1'b0;

    string case_name [CASE_COUNT];
    real case_offset [CASE_COUNT];
    int case_code [CASE_COUNT];
    int case_total = 0;

    mautrim_trim_sar sar (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .busy(busy), .done(done)
    );

    mautrim view (
        .INP(inp), .VREF(vref), .OUT(out), .IREF(iref),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .TRIM4(trim[4]), .TRIM5(trim[5]),
        .GAIN(gain_high)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // comparator on the view, high above the threshold
    assign cmp = out - vref > THRESHOLD_V;

    function automatic logic outputs_unknown;
        return $isunknown({trim, busy, done}) || out != out;
    endfunction

    // count unknown outputs from reset on
    always @(trim, busy, done, out) begin
        if (watching && outputs_unknown()) begin
            unknown_count++;
            if (unknown_count == 1)
                $display("FAIL outputs: the first unknown output is at %0d ns", $time);
        end
    end

    `include "testbench_tasks.svh"

    task automatic add_case(input string name, input real offset, input int code);
        case_name[case_total] = name;
        case_offset[case_total] = offset;
        case_code[case_total] = code;
        case_total++;
    endtask

    // name each case by its offset, in volts or in steps
    task automatic load_cases;
        add_case("typical_offset", view.OFFSET_V, -1);
        add_case("positive_1300_uv", 1300.0e-6, 5);
        add_case("negative_2100_uv", -2100.0e-6, -8);
        add_case("four_tenths_step", 0.4 * view.STEP_V, 0);
        add_case("six_tenths_step", 0.6 * view.STEP_V, 1);
        add_case("minus_four_tenths_step", -0.4 * view.STEP_V, 0);
        add_case("minus_six_tenths_step", -0.6 * view.STEP_V, -1);
        add_case("four_tenths_step_above_17", 17.4 * view.STEP_V, 17);
        add_case("six_tenths_step_above_17", 17.6 * view.STEP_V, 18);
        add_case("four_tenths_step_below_minus_23", -23.4 * view.STEP_V, -23);
        add_case("six_tenths_step_below_minus_23", -23.6 * view.STEP_V, -24);
        add_case("top_of_range", CODE_MAX * view.STEP_V, CODE_MAX);
        add_case("bottom_of_range", CODE_MIN * view.STEP_V, CODE_MIN);
        add_case("beyond_top_9000_uv", 9000.0e-6, CODE_MAX);
        add_case("beyond_bottom_9500_uv", -9500.0e-6, CODE_MIN);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // search with GAIN low, then raise GAIN at the code found
    task automatic run_case(input int index);
        string name;
        real offset;
        int cycles;
        bit started;
        int code;
        real expected;
        real residual_low;
        real residual_high;
        logic in_range;
        name = case_name[index];
        offset = case_offset[index];
        in_range = offset >= (CODE_MIN - 0.5) * view.STEP_V && offset <= (CODE_MAX + 0.5) * view.STEP_V;

        // set the part and start
        view.offset = offset;
        gain_high = 1'b0;
        drop_start();
        repeat (5) @(posedge clk);
        raise_start();

        // wait for busy, then for done
        wait_for_busy(name, started);
        if (!started)
            return;
        cycles = 0;
        while (busy && cycles <= SEARCH_CYCLES_MAX) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (busy || done !== 1'b1) begin
            fail(name, $sformatf("no done within %0d cycles of busy", SEARCH_CYCLES_MAX));
            return;
        end
        if ($isunknown(trim) || out != out) begin
            fail(name, "trim or OUT unknown at done");
            return;
        end

        // check the code and its residual at a gain of 10
        code = $signed(trim);
        expected = offset - code * view.STEP_V;
        residual_low = (out - vref) / view.GAIN_LOW;
        if (code != case_code[index])
            fail(name, $sformatf("final code %0d, expected %0d", code, case_code[index]));
        if (magnitude(residual_low - expected) > MATCH_V)
            fail(name, $sformatf("residual %0.3f uV at GAIN low, expected %0.3f uV",
                                 residual_low * 1e6, expected * 1e6));
        if (in_range && magnitude(residual_low) > view.STEP_V / 2)
            fail(name, $sformatf("residual %0.1f uV is over half a step, not the nearest code", residual_low * 1e6));
        if (!in_range && (residual_low * offset <= 0.0 || magnitude(residual_low) <= view.STEP_V / 2))
            fail(name, $sformatf("residual %0.1f uV is within the range, not beyond it", residual_low * 1e6));

        // raise GAIN with start still high
        gain_high = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        if ($isunknown({trim, busy, done}) || out != out) begin
            fail(name, "an output is unknown with GAIN high");
            gain_high = 1'b0;
            return;
        end
        residual_high = (out - vref) / view.GAIN_HIGH;
        if ($signed(trim) != code || busy !== 1'b0 || done !== 1'b1)
            fail(name, $sformatf("with GAIN high: code %0d busy %b done %b, expected code %0d, idle and done",
                                 $signed(trim), busy, done, code));
        if (magnitude(residual_high - residual_low) > MATCH_V)
            fail(name, $sformatf("residual %0.3f uV at GAIN high against %0.3f uV at GAIN low",
                                 residual_high * 1e6, residual_low * 1e6));
        gain_high = 1'b0;

        $display("case %s: offset %0.1f uV, code %0d, residual %0.1f uV at 10 and %0.1f uV at 20",
                 name, offset * 1e6, code, residual_low * 1e6, residual_high * 1e6);
    endtask

    initial begin
        load_cases();
        if (case_total != CASE_COUNT)
            fail("cases", $sformatf("%0d cases loaded, the table holds %0d", case_total, CASE_COUNT));
        $display("view testbench: %0d cases, step %0.1f uV, gains %0.3f and %0.3f", case_total,
                 view.STEP_V * 1e6, view.GAIN_LOW, view.GAIN_HIGH);

        // power-on reset, then watch the outputs
        #10 rst_n = 1'b0;
        #1;
        if (outputs_unknown())
            fail("power_on", "an output is unknown in reset");
        watching = 1'b1;
        #300 rst_n = 1'b1;
        repeat (5) @(posedge clk);

        for (int index = 0; index < case_total; index++)
            run_case(index);

        drop_start();
        repeat (5) @(posedge clk);
        if (unknown_count > 0)
            fail("outputs", $sformatf("%0d unknown outputs after reset", unknown_count));

        $display("failures = %0d", failures);
        $display("view testbench finished");
        $finish;
    end

    // watchdog, which ends the run without a figure
    initial begin
        #5ms;
        $display("watchdog: the testbench did not reach its end");
        $finish;
    end

endmodule
