`timescale 1ns/1ps

// ngspice's Icarus shim handles at most 32 bits a port (wider ports hang the
// run), so out_bus leaves as two ports that keep its bit numbers.
module conv_ctrl_cosim (
    input  logic [11:0]  in_bus,
    output logic [41:21] out_bus_high,
    output logic [20:0]  out_bus_low
);

    logic [41:0] out_bus;

    assign out_bus_high = out_bus[41:21];
    assign out_bus_low  = out_bus[20:0];

    conv_ctrl control (
        .clk   (in_bus[0]),
        .rst_n (in_bus[1]),
        .code  (in_bus[11:2]),
        .sync  (out_bus[0]),
        .sel   (out_bus[1]),
        .rst_a (out_bus[2]),
        .rst_b (out_bus[3]),
        .seg_a (out_bus[7:4]),
        .seg_b (out_bus[11:8]),
        .lo_a  (out_bus[17:12]),
        .hi_a  (out_bus[23:18]),
        .lo_b  (out_bus[29:24]),
        .hi_b  (out_bus[35:30]),
        .pre_a (out_bus[36]),
        .pre_b (out_bus[37]),
        .seg_c (out_bus[41:38])
    );

endmodule
