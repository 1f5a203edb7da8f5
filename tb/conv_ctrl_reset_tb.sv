`timescale 1ns/1ps

module conv_ctrl_reset_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int  STATES = 16;
    localparam int  RESET_CYCLES = 8;
    localparam int  PERIODS_AFTER_RELEASE = 4;

    // stimulus
    logic       clk = 1'b0;
    logic       rst_n = 1'bz;
    logic       clock_enable = 1'b0;
    logic       code_enable = 1'b0;
    logic       late_code_enable = 1'b0;
    logic [9:0] code_value = 10'd0;

    // The first controller sees its clock undriven and CODE floating until well
    // into reset. The second has its clock from power-up and CODE unknown until
    // after the first edge that follows the release.
    wire        clk_stopped = clock_enable ? clk : 1'bz;
    wire  [9:0] code_floating = code_enable ? code_value : 10'bz;
    wire  [9:0] code_unknown = late_code_enable ? code_value : 10'bx;

    logic       sync [2];
    logic       sel [2];
    logic       rst_a [2];
    logic       rst_b [2];
    logic [3:0] seg_a [2];
    logic [3:0] seg_b [2];
    logic [3:0] seg_c [2];
    logic       pre_a [2];
    logic       pre_b [2];
    logic [5:0] lo_a [2];
    logic [5:0] hi_a [2];
    logic [5:0] lo_b [2];
    logic [5:0] hi_b [2];

    conv_ctrl stopped (
        .clk   (clk_stopped),
        .rst_n (rst_n),
        .code  (code_floating),
        .sync  (sync[0]),
        .sel   (sel[0]),
        .rst_a (rst_a[0]),
        .rst_b (rst_b[0]),
        .seg_a (seg_a[0]),
        .seg_b (seg_b[0]),
        .seg_c (seg_c[0]),
        .pre_a (pre_a[0]),
        .pre_b (pre_b[0]),
        .lo_a  (lo_a[0]),
        .hi_a  (hi_a[0]),
        .lo_b  (lo_b[0]),
        .hi_b  (hi_b[0])
    );

    conv_ctrl running (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code_unknown),
        .sync  (sync[1]),
        .sel   (sel[1]),
        .rst_a (rst_a[1]),
        .rst_b (rst_b[1]),
        .seg_a (seg_a[1]),
        .seg_b (seg_b[1]),
        .seg_c (seg_c[1]),
        .pre_a (pre_a[1]),
        .pre_b (pre_b[1]),
        .lo_a  (lo_a[1]),
        .hi_a  (hi_a[1]),
        .lo_b  (lo_b[1]),
        .hi_b  (hi_b[1])
    );

    always #(HALF_PERIOD) clk = ~clk;

    // a fresh code on every falling edge
    always @(negedge clk)
        code_value <= 10'($urandom);

    // checks
    int unknown_outputs = 0;
    int checks = 0;
    int sync_pulses [2] = '{0, 0};
    string instance_names [2] = '{"stopped", "running"};

    task automatic check_port(input int index, input string name, input logic [5:0] value, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("%0t: %s.%s[%0d] is %b", $realtime, instance_names[index], name,
                             bit_index, value[bit_index]);
            end
    endtask

    task automatic check_outputs();
        for (int index = 0; index < 2; index++) begin
            check_port(index, "sync", 6'(sync[index]), 1);
            check_port(index, "sel", 6'(sel[index]), 1);
            check_port(index, "rst_a", 6'(rst_a[index]), 1);
            check_port(index, "rst_b", 6'(rst_b[index]), 1);
            check_port(index, "seg_a", 6'(seg_a[index]), 4);
            check_port(index, "seg_b", 6'(seg_b[index]), 4);
            check_port(index, "seg_c", 6'(seg_c[index]), 4);
            check_port(index, "pre_a", 6'(pre_a[index]), 1);
            check_port(index, "pre_b", 6'(pre_b[index]), 1);
            check_port(index, "lo_a", lo_a[index], 6);
            check_port(index, "hi_a", hi_a[index], 6);
            check_port(index, "lo_b", lo_b[index], 6);
            check_port(index, "hi_b", hi_b[index], 6);
        end
        checks++;
    endtask

    // Outputs are read 1 ns after each clock edge, once the registers have taken
    // their new values.
    task automatic check_edges(input int cycles);
        repeat (2 * cycles) begin
            @(clk);
            #1;
            check_outputs();
            for (int index = 0; index < 2; index++)
                if (clk && sync[index] === 1'b1)
                    sync_pulses[index]++;
        end
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // reset while the first clock is still undriven
        #10;
        rst_n = 1'b0;
        #1;
        check_outputs();

        // CODE driven, then the first clock started, all within reset
        check_edges(RESET_CYCLES / 2);
        code_enable = 1'b1;
        check_edges(RESET_CYCLES / 4);
        clock_enable = 1'b1;
        check_edges(RESET_CYCLES / 4);

        // release between edges
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        check_outputs();

        // the second controller's CODE comes only after the first edge
        check_edges(1);
        late_code_enable = 1'b1;
        check_edges(PERIODS_AFTER_RELEASE * STATES - 1);

        $display("checks = %0d", checks);
        $display("sync_pulses = %0d %0d", sync_pulses[0], sync_pulses[1]);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (sync_pulses[0] != PERIODS_AFTER_RELEASE || sync_pulses[1] != PERIODS_AFTER_RELEASE)
            $fatal(1, "expected %0d sync pulses from each controller", PERIODS_AFTER_RELEASE);
        if (unknown_outputs != 0)
            $fatal(1, "%0d output bits unknown after reset", unknown_outputs);
        $finish;
    end

endmodule
