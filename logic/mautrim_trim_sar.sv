// Trim SAR

`timescale 1ns / 1ps

module mautrim_trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

    // 64 cycles of 100 ns a bit. cmp is read through its synchroniser, so the amplifier settles
    // for 62 cycles (6.2 us) on each trial code before the bit is decided.
    localparam int SETTLE_CYCLES = 64;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] cmp_sync;
    logic [5:0] offset_binary;
    logic [5:0] trial_bit;
    logic [$clog2(SETTLE_CYCLES)-1:0] settle_count;

    wire start_rise = start_sync[1] & ~start_last;
    wire settled = settle_count == $bits(settle_count)'(SETTLE_CYCLES - 1);

    // release reset in step with clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronise start and cmp
    // start_last resets high, so a start held high through reset is not taken as an edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b11;
            start_last <= 1'b1;
            cmp_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            cmp_sync <= {cmp_sync[0], cmp};
        end
    end

    // search on the offset-binary code, top bit first
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            offset_binary <= 6'b100000;
            trial_bit <= 6'b000000;
            settle_count <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start_rise) begin
            offset_binary <= 6'b100000;
            trial_bit <= 6'b100000;
            settle_count <= '0;
            busy <= 1'b1;
            done <= 1'b0;
        end else if (busy) begin
            settle_count <= settle_count + 1'b1;
            if (settled) begin
                offset_binary <= (cmp_sync[1] ? offset_binary : offset_binary & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                if (trial_bit[0]) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    // two's complement code: TRIM5 is the top bit inverted
    assign trim = {~offset_binary[5], offset_binary[4:0]};

endmodule
