// Weight register testbench

`timescale 1ns / 1ps

module weight_register_tb;

    reg        clock = 1'b0;
    reg        reset_n = 1'b0;
    reg        load = 1'b0;
    reg  [3:0] data = 4'd0;
    wire [3:0] weight;
    integer    errors = 0;
    integer    code;

    weight_register register (
        .clock(clock),
        .reset_n(reset_n),
        .load(load),
        .data(data),
        .weight(weight)
    );

    // Compare the output with its expected value and report both
    task expect_weight(input [3:0] expected, input [8*40-1:0] what);
        begin
            if (weight === expected)
                $display("weight_register_tb: pass: %0s: weight %0d", what, weight);
            else begin
                $display("weight_register_tb: FAIL: %0s: weight %b, expected %0d", what, weight, expected);
                errors = errors + 1;
            end
        end
    endtask

    // Give one rising clock edge, with data and load settled a half period before it
    task pulse_clock;
        begin
            #5 clock = 1'b1;
            #5 clock = 1'b0;
        end
    endtask

    initial begin
        $display("weight_register_tb: checking reset, load, hold and clear");

        // Reset clears the register before any clock
        #1 expect_weight(4'd0, "reset before any clock");

        // Reset holds the register clear with load high and a clock edge
        load = 1'b1;
        data = 4'd9;
        pulse_clock;
        expect_weight(4'd0, "clock edge during reset");

        // Load every code in turn
        reset_n = 1'b1;
        for (code = 0; code < 16; code = code + 1) begin
            data = code;
            pulse_clock;
            expect_weight(code, "load");
        end

        // Hold the last code while load is low
        load = 1'b0;
        data = 4'd6;
        pulse_clock;
        pulse_clock;
        expect_weight(4'd15, "hold while load is low");

        // Load one code while load is high for one edge only
        load = 1'b1;
        pulse_clock;
        load = 1'b0;
        data = 4'd3;
        pulse_clock;
        expect_weight(4'd6, "hold after one load");

        // Clear at once on reset, without a clock edge
        #2 reset_n = 1'b0;
        #1 expect_weight(4'd0, "reset without a clock edge");

        if (errors != 0)
            $fatal(1, "weight_register_tb: %0d checks failed", errors);
        $display("weight_register_tb: all checks passed");
        $finish;
    end

endmodule
