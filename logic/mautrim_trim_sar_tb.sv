// Trim SAR testbench

`timescale 1ns / 1ps

module mautrim_trim_sar_tb;

    `include "trim_sar_cases.svh"

    localparam real CLOCK_NS = 100.0;
    localparam int SETTLE_MIN_CYCLES = 50;
    localparam int START_LATENCY_MAX = 4;
    localparam int SEARCH_CYCLES_MAX = 6 * 64 + 16;
    localparam int HOLD_CYCLES = 1000;

    // shortest start timing that the logic takes
    // Each edge of start in these cases is placed 1 ns from a rising edge of clk, the worst phase.
    localparam real START_DELAY_MIN_NS = 3 * CLOCK_NS;
    localparam real START_HIGH_MIN_NS = CLOCK_NS;
    localparam real START_LOW_MIN_NS = CLOCK_NS;
    localparam real EDGE_MARGIN_NS = 1.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic cmp;
    logic [5:0] trim;
    logic busy;
    logic done;

    real offset = 0.0;
    real difference;
    int failures = 0;

    mautrim_trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .busy(busy), .done(done)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // comparator on the amplifier model, following the trim pins
    // cmp takes a new level only 5 us after the pins move, as the amplifier settles, so logic that
    // decides a bit sooner reads the previous trial's level and ends on the wrong code.
    logic decision;
    always @(offset or trim) begin
        difference = GAIN * (offset - STEP_V * ($signed(trim) + 0.5));
        decision = difference > THRESHOLD_V;
    end
    assign #(SETTLE_MIN_CYCLES * CLOCK_NS) cmp = decision;

    function automatic int code_of(input logic [5:0] pins);
        return $signed(pins);
    endfunction

    `include "testbench_tasks.svh"

    // follow one search from the rising edge of start to done
    task automatic follow_search(input int index);
        string name;
        int cycles;
        bit started;
        int held;
        int trials;
        logic was_busy;
        logic [5:0] last;
        name = case_name[index];

        wait_for_busy(name, started);
        if (!started)
            return;
        if (done)
            fail(name, "done still high after busy was asserted");

        trials = 0;
        held = 0;
        was_busy = 1'b0;
        last = trim;
        cycles = 0;
        forever begin
            if (busy && (!was_busy || trim !== last)) begin
                if (was_busy && held < SETTLE_MIN_CYCLES)
                    fail(name, $sformatf("trial code %0d held %0d cycles, under %0d", code_of(last), held, SETTLE_MIN_CYCLES));
                if (trials < BITS && code_of(trim) != case_trial[index * BITS + trials])
                    fail(name, $sformatf("trial %0d is code %0d, expected %0d", trials + 1, code_of(trim), case_trial[index * BITS + trials]));
                trials++;
                held = 0;
                last = trim;
            end
            if (was_busy && !busy) begin
                if (held < SETTLE_MIN_CYCLES)
                    fail(name, $sformatf("last trial held %0d cycles, under %0d", held, SETTLE_MIN_CYCLES));
                break;
            end
            if (cycles > SEARCH_CYCLES_MAX) begin
                fail(name, $sformatf("search did not end within %0d cycles", SEARCH_CYCLES_MAX));
                return;
            end
            was_busy = busy;
            @(posedge clk);
            #1 cycles++;
            held++;
        end

        if (trials != BITS)
            fail(name, $sformatf("%0d trial codes, expected %0d", trials, BITS));
        if (done !== 1'b1)
            fail(name, "done not asserted when busy fell");
        if ((^trim) === 1'bx || code_of(trim) != case_code[index])
            fail(name, $sformatf("final code %0d, expected %0d", code_of(trim), case_code[index]));
        else
            $display("case %s: offset %0.1f uV, code %0d after %0d cycles", name, case_offset[index] * 1e6, code_of(trim), cycles);
    endtask

    // outputs must stay as they are for a number of cycles
    task automatic expect_steady(input string name, input string state, input int cycles,
                                 input logic [5:0] code, input logic busy_level, input logic done_level);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (trim !== code || busy !== busy_level || done !== done_level) begin
                fail(name, $sformatf("%s: trim %0d busy %b done %b, expected trim %0d busy %b done %b",
                                     state, code_of(trim), busy, done, code_of(code), busy_level, done_level));
                return;
            end
        end
    endtask

    // follow a search whose start is dropped 1 us after it rose
    task automatic follow_pulse(input int index);
        fork
            follow_search(index);
            begin
                #1000;
                start = 1'b0;
            end
        join
        expect_steady(case_name[index], "after done", 100, case_code[index], 1'b0, 1'b1);
    endtask

    task automatic run_pulse(input int index);
        offset = case_offset[index];
        raise_start();
        follow_pulse(index);
    endtask

    task automatic run_held(input int index);
        offset = case_offset[index];
        raise_start();
        follow_search(index);
        expect_steady(case_name[index], "start held high after done", HOLD_CYCLES, case_code[index], 1'b0, 1'b1);
    endtask

    // the previous case leaves start high and done set
    task automatic run_second_edge(input int index);
        logic [5:0] previous;
        previous = trim;
        offset = case_offset[index];
        expect_steady(case_name[index], "offset changed with start still high", HOLD_CYCLES, previous, 1'b0, 1'b1);
        drop_start();
        expect_steady(case_name[index], "start low", 20, previous, 1'b0, 1'b1);
        raise_start();
        follow_search(index);
        expect_steady(case_name[index], "after the second search", 100, case_code[index], 1'b0, 1'b1);
    endtask

    // reset part way through the third bit, with start held high across it
    task automatic run_reset(input int index);
        string name;
        name = case_name[index];
        offset = case_offset[index];
        raise_start();
        repeat (150) @(posedge clk);
        #37 rst_n = 1'b0;
        #1;
        if (trim !== 6'd0 || busy !== 1'b0 || done !== 1'b0)
            fail(name, $sformatf("in reset: trim %0d busy %b done %b, expected code 0 and both low", code_of(trim), busy, done));
        #250 rst_n = 1'b1;
        expect_steady(name, "after reset with start held high", HOLD_CYCLES, 6'd0, 1'b0, 1'b0);
        drop_start();
        expect_steady(name, "start low after reset", 20, 6'd0, 1'b0, 1'b0);
        run_pulse(index);
    endtask

    // a second rising edge part way through the second bit, which must start again from code 0
    task automatic run_restart(input int index);
        offset = -case_offset[index];
        raise_start();
        repeat (100) @(posedge clk);
        drop_start();
        repeat (10) @(posedge clk);
        offset = case_offset[index];
        raise_start();
        repeat (5) @(posedge clk);
        #1 follow_search(index);
        drop_start();
        expect_steady(case_name[index], "after the restarted search", 100, case_code[index], 1'b0, 1'b1);
    endtask

    // assert reset with start at a level, and release it 1 ns after a rising edge of clk
    task automatic reset_at_edge(input logic start_level);
        @(negedge clk);
        rst_n = 1'b0;
        start = start_level;
        repeat (3) @(posedge clk);
        #(EDGE_MARGIN_NS) rst_n = 1'b1;
    endtask

    // start raised at the shortest delay after rst_n rises
    task automatic run_release_minimum(input int index);
        offset = case_offset[index];
        reset_at_edge(1'b0);
        #(START_DELAY_MIN_NS) start = 1'b1;
        follow_pulse(index);
    endtask

    // start raised before the third clock edge after rst_n rises, which must be ignored
    task automatic run_release_short(input int index);
        offset = case_offset[index];
        reset_at_edge(1'b0);
        #(START_DELAY_MIN_NS - 2 * EDGE_MARGIN_NS) start = 1'b1;
        expect_steady(case_name[index], "start raised too soon after reset", 100, 6'd0, 1'b0, 1'b0);
        drop_start();
        expect_steady(case_name[index], "start low", 20, 6'd0, 1'b0, 1'b0);
        run_pulse(index);
    endtask

    // a pulse that covers one rising edge of clk, 1 ns before it falls
    task automatic run_pulse_minimum(input int index);
        offset = case_offset[index];
        @(posedge clk);
        #(EDGE_MARGIN_NS) start = 1'b1;
        #(START_HIGH_MIN_NS) start = 1'b0;
        follow_search(index);
        expect_steady(case_name[index], "after done", 100, case_code[index], 1'b0, 1'b1);
    endtask

    // a pulse between two rising edges of clk, which must be ignored
    task automatic run_pulse_short(input int index);
        logic [5:0] previous;
        logic previous_done;
        previous = trim;
        previous_done = done;
        offset = case_offset[index];
        @(posedge clk);
        #(EDGE_MARGIN_NS) start = 1'b1;
        #(START_HIGH_MIN_NS - 2 * EDGE_MARGIN_NS) start = 1'b0;
        expect_steady(case_name[index], "pulse between clock edges", 100, previous, 1'b0, previous_done);
        run_pulse(index);
    endtask

    // start held high through reset, then low over the third clock edge after rst_n rises alone
    task automatic run_low_minimum(input int index);
        offset = case_offset[index];
        reset_at_edge(1'b1);
        #(START_DELAY_MIN_NS - START_LOW_MIN_NS) start = 1'b0;
        #(START_LOW_MIN_NS) start = 1'b1;
        follow_search(index);
        expect_steady(case_name[index], "start held high after done", 100, case_code[index], 1'b0, 1'b1);
        drop_start();
    endtask

    // start held high after done, then low between two rising edges of clk, which must be ignored
    task automatic run_low_short(input int index);
        offset = case_offset[index];
        raise_start();
        follow_search(index);
        @(posedge clk);
        #(EDGE_MARGIN_NS) start = 1'b0;
        #(START_LOW_MIN_NS - 2 * EDGE_MARGIN_NS) start = 1'b1;
        expect_steady(case_name[index], "start low between clock edges", 100, case_code[index], 1'b0, 1'b1);
        drop_start();
        expect_steady(case_name[index], "start low", 20, case_code[index], 1'b0, 1'b1);
        raise_start();
        follow_search(index);
        drop_start();
        expect_steady(case_name[index], "after the second search", 100, case_code[index], 1'b0, 1'b1);
    endtask

    initial begin
        load_cases();
        $display("trim SAR testbench: %0d cases, step %0.1f uV", CASE_COUNT, STEP_V * 1e6);

        // power-on reset
        #10 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        expect_steady("power_on", "after reset", 20, 6'd0, 1'b0, 1'b0);

        for (int index = 0; index < CASE_COUNT; index++) begin
            case (case_sequence[index])
                PULSE: run_pulse(index);
                HELD: run_held(index);
                SECOND_EDGE: run_second_edge(index);
                RESET: run_reset(index);
                RESTART: run_restart(index);
                RELEASE_MINIMUM: run_release_minimum(index);
                RELEASE_SHORT: run_release_short(index);
                PULSE_MINIMUM: run_pulse_minimum(index);
                PULSE_SHORT: run_pulse_short(index);
                LOW_MINIMUM: run_low_minimum(index);
                LOW_SHORT: run_low_short(index);
                default: fail(case_name[index], $sformatf("unknown sequence %0d", case_sequence[index]));
            endcase
        end

        $display("failures = %0d", failures);
        $display("trim SAR testbench finished");
        $finish;
    end

    // watchdog, which ends the run without a figure
    initial begin
        #50ms;
        $display("watchdog: the testbench did not reach its end");
        $finish;
    end

endmodule
