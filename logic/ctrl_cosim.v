// Controller for d_cosim

`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders ports
module ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [17:0] outputs
);

    ctrl controller (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[0]),
        .pix_rst (outputs[17]),
        .tx      (outputs[16]),
        .sel     (outputs[15]),
        .az      (outputs[14]),
        .crst    (outputs[13]),
        .vpsel   (outputs[12]),
        .swap    (outputs[11]),
        .cmpclk  (outputs[10]),
        .trima   (outputs[9:4]),
        .trimh   (outputs[3]),
        .sample  (outputs[2]),
        .cal     (outputs[1]),
        .clip    (outputs[0])
    );

endmodule
