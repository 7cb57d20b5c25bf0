// Spike counter testbench

`timescale 1ns / 1ps

module spike_counter_tb;

    reg        spike = 1'b0;
    reg        reset_n = 1'b0;
    wire [7:0] count;
    integer    errors = 0;
    integer    pulse;

    spike_counter counter (
        .spike(spike),
        .reset_n(reset_n),
        .count(count)
    );

    // Compare the count with its expected value and report both
    task expect_count(input [7:0] expected, input [8*40-1:0] what);
        begin
            if (count === expected)
                $display("spike_counter_tb: pass: %0s: count %0d", what, count);
            else begin
                $display("spike_counter_tb: FAIL: %0s: count %b, expected %0d", what, count, expected);
                errors = errors + 1;
            end
        end
    endtask

    // Give one spike of the given width, then a gap of the given length
    task spike_pulse(input integer width, input integer gap);
        begin
            spike = 1'b1;
            #(width) spike = 1'b0;
            #(gap);
        end
    endtask

    initial begin
        $display("spike_counter_tb: checking single, back-to-back and falling edges, the wrap and the reset");

        // Reset clears the counter and holds it through a spike
        #1 expect_count(8'd0, "reset before any spike");
        spike_pulse(10, 10);
        expect_count(8'd0, "spike during reset");
        reset_n = 1'b1;
        #10;

        // Count one spike
        spike_pulse(200, 1000);
        expect_count(8'd1, "one spike");

        // Count back-to-back spikes of 1 ns with 1 ns gaps
        for (pulse = 0; pulse < 5; pulse = pulse + 1)
            spike_pulse(1, 1);
        expect_count(8'd6, "five back-to-back spikes");

        // Ignore a falling edge on its own
        spike = 1'b1;
        #10 expect_count(8'd7, "rising edge of a long spike");
        spike = 1'b0;
        #10 expect_count(8'd7, "falling edge of the long spike");

        // Wrap from 255 to 0
        for (pulse = 7; pulse < 255; pulse = pulse + 1)
            spike_pulse(5, 5);
        expect_count(8'd255, "255 spikes");
        spike_pulse(5, 5);
        expect_count(8'd0, "the 256th spike wraps to 0");
        spike_pulse(5, 5);
        expect_count(8'd1, "count after the wrap");

        // Clear at once on reset, with spike high
        spike = 1'b1;
        #5 reset_n = 1'b0;
        #1 expect_count(8'd0, "reset with spike high");
        spike = 1'b0;
        #5 reset_n = 1'b1;
        #5 spike_pulse(5, 5);
        expect_count(8'd1, "first spike after the reset");

        if (errors != 0)
            $fatal(1, "spike_counter_tb: %0d checks failed", errors);
        $display("spike_counter_tb: all checks passed");
        $finish;
    end

endmodule
