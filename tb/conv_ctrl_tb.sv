`timescale 1ns/1ps

// Self-checking bench of conv_ctrl beside the real-number model. After every CLK edge each output
// is compared with the conversion period of the architecture, computed here on its own: the idle
// array's hi bits leave in s1, reset and lo from s2, reset opens in s7, lo leaves in s8 and hi
// arrives in s9, its buses sit on the coarse tree from s1 to s10 with the coarse tree on its new
// segment from s1, and a line that need not move does not. CODE is driven only around the edge that
// ends the SYNC-high cycle and is unknown elsewhere, so a capture on any other edge shows as an
// unknown line. The model must hand over each code at the start of the next period.
module conv_ctrl_tb;

    localparam real HALF = 31.25;
    localparam real LSB = 0.6 / 1024.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [9:0] code = 10'bx;

    logic       sync, sel, rst_a, rst_b;
    logic [3:0] seg_a, seg_b, seg_c;
    logic       pre_a, pre_b;
    logic [5:0] lo_a, hi_a, lo_b, hi_b;

    logic       model_sync, model_sel;
    real        model_vin, model_vout;

    conv_ctrl control (.*);

    bacorda_model model (.clk, .rst_n, .code, .sync(model_sync), .sel(model_sel), .vin(model_vin), .vout(model_vout));

    int failures = 0;
    int checks = 0;

    // expected lines
    logic       e_sync, e_sel;
    logic [1:0] e_rst;
    logic [1:0] e_pre;
    logic [3:0] e_seg_c;
    logic [3:0] e_seg [2];
    logic [5:0] e_lo [2];
    logic [5:0] e_hi [2];
    logic [5:0] e_bits;
    int         e_state;
    logic [9:0] handed [2];
    logic [9:0] pending;
    logic       running;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t: %0s", $realtime, what);
    endtask

    task automatic expect_reset();
        e_state = 15;
        e_sync = 1'b0;
        e_sel = 1'b0;
        e_rst = 2'b11;
        e_pre = 2'b00;
        e_seg_c = 4'd0;
        for (int array = 0; array < 2; array++) begin
            e_seg[array] = 4'd0;
            e_lo[array] = 6'b111111;
            e_hi[array] = 6'b000000;
            handed[array] = 10'd0;
        end
        e_bits = 6'd0;
        running = 1'b0;
    endtask

    // the period as the architecture gives it, for the edge that takes the state to e_state + 1
    task automatic expect_edge(input logic [9:0] sampled);
        int idle;
        e_state = (e_state + 1) % 16;
        e_sync = (e_state == 0);
        if (e_state == 0) begin
            e_sel = ~e_sel;
            // the array taking the buffer opens its reset, which matters only after reset
            e_rst[e_sel ? 1 : 0] = 1'b0;
            return;
        end
        idle = e_sel ? 0 : 1;
        case (e_state)
            1: begin
                e_bits = sampled[5:0];
                e_seg[idle] = sampled[9:6];
                e_seg_c = sampled[9:6];
                e_pre[idle] = 1'b1;
                e_hi[idle] = 6'b000000;
                pending = sampled;
            end
            2, 3, 4, 5, 6: begin
                e_rst[idle] = 1'b1;
                e_lo[idle] = 6'b111111;
            end
            7: e_rst[idle] = 1'b0;
            8: e_lo[idle] = ~e_bits;
            default: begin
                e_lo[idle] = ~e_bits;
                e_hi[idle] = e_bits;
                if (e_state == 11)
                    e_pre[idle] = 1'b0;
            end
        endcase
    endtask

    task automatic compare(input string where);
        logic [41:0] got, want;
        got = {seg_c, pre_b, pre_a, hi_b, lo_b, hi_a, lo_a, seg_b, seg_a, rst_b, rst_a, sel, sync};
        want = {e_seg_c, e_pre[1], e_pre[0], e_hi[1], e_lo[1], e_hi[0], e_lo[0], e_seg[1], e_seg[0], e_rst[1], e_rst[0],
                e_sel, e_sync};
        checks++;
        if ($isunknown(got))
            fail($sformatf("%0s: unknown output %b", where, got));
        else if (got !== want)
            fail($sformatf("%0s, state %0d: lines %h, expected %h", where, e_state, got, want));
        if (model_sync !== sync || model_sel !== sel)
            fail($sformatf("%0s: model sync %b sel %b against conv_ctrl %b %b", where, model_sync, model_sel, sync, sel));
    endtask

    // lines are read 2 ns after each rising edge and just before the next one, so that a change on
    // a falling edge shows too
    always @(posedge clk) begin
        logic [9:0] sampled;
        sampled = code;
        #2;
        if (rst_n) begin
            expect_edge(sampled);
            compare("after the edge");
            // the model holds the code of the last period from its handover on
            if (e_state == 0 && running) begin
                real ideal;
                ideal = 0.25 + handed[e_sel ? 1 : 0] * LSB;
                if (model_vout < ideal - 1e-9 || model_vout > ideal + 1e-9)
                    fail($sformatf("model output %.6f V at handover, expected %.6f V for code %0d",
                                   model_vout, ideal, handed[e_sel ? 1 : 0]));
            end
            if (e_state == 1) begin
                handed[e_sel ? 0 : 1] = pending;
                running = 1'b1;
            end
        end
        #(HALF - 4);
        if (rst_n)
            compare("before the next edge");
    end

    always #HALF clk = ~clk;

    // one code a period from the queue, the last one again when it runs dry; CODE is valid from
    // 5 ns before to 5 ns after the edge that ends s0 and unknown elsewhere
    logic [9:0] queue [$];
    logic [9:0] last = 10'd0;

    always @(posedge sync) begin
        @(negedge clk);
        #(HALF - 5);
        if (queue.size() > 0)
            last = queue.pop_front();
        code = last;
        #10;
        code = 10'bx;
    end

    task automatic present(input logic [9:0] value);
        queue.push_back(value);
        while (queue.size() > 0)
            @(posedge clk);
    endtask

    task automatic hold_reset(input int state);
        // reset asserted and released between edges, in the given state of the period
        while (e_state != state || !rst_n)
            @(posedge clk);
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        expect_reset();
        compare("in reset");
        repeat (3) @(posedge clk);
        #(HALF / 2);
        compare("in reset, clocked");
        rst_n = 1'b1;
    endtask

    initial begin
        logic [9:0] codes [$];
        $timeformat(-9, 1, " ns", 0);
        // reset is low from power-up, and its falling edge is what resets the flops in RTL
        rst_n = 1'b0;
        expect_reset();
        #1;
        compare("at power-up in reset");
        repeat (5) @(posedge clk);
        #(HALF / 2);
        rst_n = 1'b1;

        // codes that move every bit both ways, the same code twice, and the ends
        codes = '{10'd0, 10'd1023, 10'd1023, 10'd512, 10'd511, 10'd43, 10'd981, 10'd0, 10'd341, 10'd682,
                  10'd63, 10'd64, 10'd1022, 10'd1};
        foreach (codes[index])
            present(codes[index]);

        // reset released in every state of the period
        for (int state = 0; state < 16; state++) begin
            hold_reset(state);
            present(10'd700 + state);
            present(10'd300 - state);
        end
        repeat (40) @(posedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
