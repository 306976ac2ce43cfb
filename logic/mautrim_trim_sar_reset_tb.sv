// Trim SAR reset test

`timescale 1ns / 1ps

module mautrim_trim_sar_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int PRINTED_MAX = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic cmp;
    logic [5:0] trim;
    logic busy;
    logic done;

    int unknown_outputs = 0;
    int samples = 0;
    logic [15:0] pattern = 16'hace1;

    mautrim_trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .busy(busy), .done(done)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // count every sample with an x or z on an output
    task automatic sample(input string state);
        samples++;
        if ((^{trim, busy, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= PRINTED_MAX)
                $display("FAIL unknown output %s at %0t ns: trim %b busy %b done %b", state, $time, trim, busy, done);
        end
    endtask

    task automatic run_cycles(input int cycles, input string state);
        repeat (cycles) begin
            @(posedge clk);
            #1 sample(state);
            @(negedge clk);
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            cmp = pattern[0];
            #1 sample(state);
        end
    endtask

    initial begin
        $display("trim SAR reset test");

        // reset before the first clock edge, with unknown inputs
        rst_n = 1'bx;
        start = 1'bx;
        cmp = 1'bx;
        #20 rst_n = 1'b0;
        #1 sample("as reset is asserted");
        repeat (3) begin
            @(posedge clk);
            #1 sample("in reset with unknown inputs");
        end

        // release with known inputs
        start = 1'b0;
        cmp = 1'b0;
        #23 rst_n = 1'b1;
        #1 sample("at release");
        run_cycles(20, "idle after reset");

        // search on a pseudo-random comparator
        start = 1'b1;
        run_cycles(420, "in a search");
        start = 1'b0;
        run_cycles(20, "after done");

        // reset again in the middle of a search
        start = 1'b1;
        run_cycles(200, "in a second search");
        #17 rst_n = 1'b0;
        #1 sample("as reset is asserted in a search");
        run_cycles(5, "in reset during a search");
        rst_n = 1'b1;
        run_cycles(50, "after reset with start high");

        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test finished");
        $finish;
    end

    initial begin
        #10ms;
        $display("watchdog: the reset test did not reach its end");
        $finish;
    end

endmodule
