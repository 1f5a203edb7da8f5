`timescale 1ns/1ps

// Real-number model of the macro. It keeps conv_ctrl's period (16 CLK states, SYNC in s0, CODE
// captured on the edge that ends s0) and gives each array's settled top plate by the settled-output
// equation. The parameters are read at time 0 from the file named by +model_params=FILE, one
// "name value" pair a line, as the model bench writes them from block runs at its corner.
module bacorda_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    output logic       sync,
    output logic       sel,
    output real        vin,
    output real        vout
);

    // string taps T0 (VREFL) to T16 (VREFH) and the coarse string's P0 to P16, volts
    real tap [0:16];
    real coarse [0:16];

    // per array (0 is a, 1 is b): bit capacitance, the array's own top-plate parasitic and the
    // captured reset charge at each segment, in fF and fC
    real bit_cap [0:1][0:5];
    real total_cap [0:1];
    real parasitic_cap [0:1];
    real reset_charge [0:1][0:15];

    // the buffer node: its capacitance beside the array, in fF, and the buffer's offset, in volts,
    // at each tap level, between which it is taken as linear
    real input_cap;
    real offset [0:16];

    logic [3:0] state;
    logic [9:0] held [0:1];
    logic [9:0] captured;

    function automatic real array_top(input int array, input logic [9:0] value);
        real sum, span;
        int segment;
        segment = value[9:6];
        sum = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (value[bit_index])
                sum += bit_cap[array][bit_index];
        span = tap[segment + 1] - tap[segment];
        // the top plate is released on the coarse tap and its bottom plates move to the fine taps,
        // so the release level reaches the output only through the array's own parasitic
        return tap[segment] + span * sum / (total_cap[array] + parasitic_cap[array])
               + reset_charge[array][segment] / (total_cap[array] + parasitic_cap[array])
               + parasitic_cap[array] * (coarse[segment] - tap[segment]) / (total_cap[array] + parasitic_cap[array]);
    endfunction

    function automatic real buffer_offset(input real level);
        int segment;
        real fraction;
        segment = 0;
        while (segment < 15 && level > tap[segment + 1])
            segment++;
        fraction = (level - tap[segment]) / (tap[segment + 1] - tap[segment]);
        return offset[segment] + fraction * (offset[segment + 1] - offset[segment]);
    endfunction

    // the array taking the buffer shares its charge with the buffer node, which still holds the
    // last array's level, so a new code is reached only through the second handover
    task automatic hand_over(input int array);
        real own;
        own = total_cap[array] + parasitic_cap[array];
        vin = (own * array_top(array, held[array]) + input_cap * vin) / (own + input_cap);
        vout = vin + buffer_offset(vin);
    endtask

    // in reset array a drives the buffer from T0
    task automatic rest();
        vin = tap[0] + reset_charge[0][0] / (total_cap[0] + parasitic_cap[0]);
        vout = vin + buffer_offset(vin);
    endtask

    initial begin
        string path, name;
        int file, found, index, array;
        real value;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "no +model_params file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);
        found = 0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            found++;
            if ($sscanf(name, "tap%d", index) == 1) tap[index] = value;
            else if ($sscanf(name, "coarse%d", index) == 1) coarse[index] = value;
            else if ($sscanf(name, "offset%d", index) == 1) offset[index] = value;
            else if (name == "input_cap") input_cap = value;
            else if ($sscanf(name, "a_bit%d", index) == 1) bit_cap[0][index] = value;
            else if ($sscanf(name, "b_bit%d", index) == 1) bit_cap[1][index] = value;
            else if ($sscanf(name, "a_charge%d", index) == 1) reset_charge[0][index] = value;
            else if ($sscanf(name, "b_charge%d", index) == 1) reset_charge[1][index] = value;
            else if (name == "a_total") total_cap[0] = value;
            else if (name == "b_total") total_cap[1] = value;
            else if (name == "a_parasitic") parasitic_cap[0] = value;
            else if (name == "b_parasitic") parasitic_cap[1] = value;
            else $fatal(1, "unknown model parameter %0s", name);
        end
        $fclose(file);
        // 17 taps, 17 coarse taps, 17 offsets, 2 x (6 bits, 16 charges, total, parasitic) and the input
        if (found != 17 + 17 + 17 + 2 * (6 + 16 + 2) + 1)
            $fatal(1, "%0s holds %0d parameters", path, found);
        rest();
    end

    // period, code latch and array select as conv_ctrl makes them
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= 4'd15;
            sel      <= 1'b0;
            sync     <= 1'b0;
            captured <= 10'd0;
        end else begin
            state <= state + 4'd1;
            sync  <= (state == 4'd15);
            if (state == 4'd15)
                sel <= ~sel;
            if (state == 4'd0)
                captured <= code;
        end
    end

    // the idle array takes the captured code through its reset and connect; at s0 it takes the buffer
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held[0] = 10'd0;
            held[1] = 10'd0;
            rest();
        end else if (state == 4'd0) begin
            held[sel ? 0 : 1] = code;
        end else if (state == 4'd15) begin
            hand_over(sel ? 0 : 1);
        end
    end

endmodule
