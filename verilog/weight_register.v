// Synapse weight register

`timescale 1ns / 1ps

module weight_register (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       load,
    input  wire [3:0] data,
    output reg  [3:0] weight
);

    // Load on the rising clock edge, clear at once on reset
    always @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            weight <= 4'd0;
        else if (load)
            weight <= data;
    end

endmodule
