// Controller for d_cosim

`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders ports
module ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [16:0] outputs
);

    ctrl controller (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[0]),
        .pix_rst (outputs[16]),
        .tx      (outputs[15]),
        .sel     (outputs[14]),
        .az      (outputs[13]),
        .crst    (outputs[12]),
        .vpsel   (outputs[11]),
        .swap    (outputs[10]),
        .cmpclk  (outputs[9]),
        .trima   (outputs[8:3]),
        .sample  (outputs[2]),
        .cal     (outputs[1]),
        .clip    (outputs[0])
    );

endmodule
