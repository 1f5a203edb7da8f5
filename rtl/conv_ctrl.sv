`timescale 1ns/1ps

module conv_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    output logic       sync,
    output logic       sel,
    output logic       rst_a,
    output logic       rst_b,
    output logic [3:0] seg_a,
    output logic [3:0] seg_b,
    output logic [3:0] seg_c,
    output logic       pre_a,
    output logic       pre_b,
    output logic [5:0] lo_a,
    output logic [5:0] hi_a,
    output logic [5:0] lo_b,
    output logic [5:0] hi_b
);

    logic [3:0] state;
    logic [3:0] state_next;
    logic [5:0] bits;
    logic       sel_next;

    // the idle array's lines for the coming state
    logic       idle_hold;
    logic       idle_keep_lo;
    logic       idle_keep_rst;
    logic       idle_rst;
    logic       idle_pre;
    logic [5:0] idle_lo;
    logic [5:0] idle_hi;
    logic       idle_seg_load;

    assign state_next = state + 4'd1;
    assign sel_next   = (state_next == 4'd0) ? ~sel : sel;

    always_comb begin
        idle_hold     = 1'b0;
        idle_keep_lo  = 1'b0;
        idle_keep_rst = 1'b0;
        idle_rst      = 1'b0;
        idle_pre      = 1'b0;
        idle_lo       = 6'b000000;
        idle_hi       = 6'b000000;
        idle_seg_load = 1'b0;
        case (state_next)
            4'd0: idle_hold = 1'b1;
            // only the bits on hi leave; a bit already on lo stays, so that no
            // switch edge of the idle array reaches the shared taps without need.
            // The reset switch stays as it is too: open in a running period, and
            // closed in the first period after reset, where it closes again at s2
            // the buses take the coarse tree from s1 to s10, so that the reset, its opening and
            // the connect draw their charge from the coarse string, and return to the fine tree at s11
            4'd1: begin
                idle_seg_load = 1'b1;
                idle_keep_lo  = 1'b1;
                idle_keep_rst = 1'b1;
                idle_pre      = 1'b1;
            end
            4'd2, 4'd3, 4'd4, 4'd5, 4'd6: begin
                idle_rst = 1'b1;
                idle_lo  = 6'b111111;
                idle_pre = 1'b1;
            end
            4'd7: begin
                idle_lo  = 6'b111111;
                idle_pre = 1'b1;
            end
            4'd8: begin
                idle_lo  = ~bits;
                idle_pre = 1'b1;
            end
            4'd9, 4'd10: begin
                idle_lo  = ~bits;
                idle_hi  = bits;
                idle_pre = 1'b1;
            end
            default: begin
                idle_lo = ~bits;
                idle_hi = bits;
            end
        endcase
    end

    // period counter, select and code latch
    // the counter rests on s15 in reset, so the first edge after release
    // enters s0 and the first code is sampled at the end of that s0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 4'd15;
            sel   <= 1'b0;
            sync  <= 1'b0;
            bits  <= 6'd0;
            seg_c <= 4'd0;
        end else begin
            state <= state_next;
            sel   <= sel_next;
            sync  <= (state_next == 4'd0);
            if (state == 4'd0)
                bits <= code[5:0];
            // one coarse tree serves both arrays and follows the idle one
            if (idle_seg_load)
                seg_c <= code[9:6];
        end
    end

    // array a, idle while sel is high
    // an array taking the buffer opens its reset switch on the s0 edge. This
    // matters only after reset, when both arrays sit in reset on T0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_a <= 1'b1;
            pre_a <= 1'b0;
            seg_a <= 4'd0;
            lo_a  <= 6'b111111;
            hi_a  <= 6'b000000;
        end else if (sel_next && !idle_hold) begin
            if (!idle_keep_rst)
                rst_a <= idle_rst;
            pre_a <= idle_pre;
            if (!idle_keep_lo)
                lo_a <= idle_lo;
            hi_a  <= idle_hi;
            if (idle_seg_load)
                seg_a <= code[9:6];
        end else if (!sel_next && state_next == 4'd0) begin
            rst_a <= 1'b0;
        end
    end

    // array b, idle while sel is low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_b <= 1'b1;
            pre_b <= 1'b0;
            seg_b <= 4'd0;
            lo_b  <= 6'b111111;
            hi_b  <= 6'b000000;
        end else if (!sel_next && !idle_hold) begin
            if (!idle_keep_rst)
                rst_b <= idle_rst;
            pre_b <= idle_pre;
            if (!idle_keep_lo)
                lo_b <= idle_lo;
            hi_b  <= idle_hi;
            if (idle_seg_load)
                seg_b <= code[9:6];
        end else if (sel_next && state_next == 4'd0) begin
            rst_b <= 1'b0;
        end
    end

endmodule
