// Spike counter

`timescale 1ns / 1ps

module spike_counter (
    input  wire       spike,
    input  wire       reset_n,
    output reg  [7:0] count
);

    // Count each rising edge of spike, wrapping from 255 to 0
    always @(posedge spike or negedge reset_n) begin
        if (!reset_n)
            count <= 8'd0;
        else
            count <= count + 8'd1;
    end

endmodule
