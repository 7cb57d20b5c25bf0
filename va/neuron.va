// Neuron behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Smooth step from 0 to 1, half way at x = 0, over about four times width
`define STEP(x, width) (0.5 * (1.0 + tanh((x) / (width))))

module neuron_va(vdd, vss, ibias, ileak, vth, vmem, w3, w2, w1, w0, pre, spike);
    inout vdd, vss, ibias, ileak, vth, vmem, w3, w2, w1, w0, pre, spike;
    electrical vdd, vss, ibias, ileak, vth, vmem, w3, w2, w1, w0, pre, spike;

    // State nodes, each between 0 and 1 against ground
    electrical delay_state, reset_state, width_state;

    // Per-corner parameters, written by va/parameters.py into va/params/CORNER.spice
    parameter real cmem = 1.13e-12 from (0:inf);
    parameter real delay = 467e-9 from (0:inf);
    parameter real pulse = 219e-9 from (0:inf);
    parameter real rise = 3.6e-9 from (0:inf);
    parameter real fall = 2.5e-9 from (0:inf);
    parameter real leak_ratio = 1.0 from [0:inf);
    parameter real lsb_ratio = 0.1 from [0:inf);
    parameter real static_ratio = 1.31 from [0:inf);

    // Fixed parameters: the stated load on spike, which sets the buffer's drive from its edges, and the reset switch
    parameter real load = 200e-15 from (0:inf);
    parameter real reset_resistance = 4e3 from (0:inf);

    // Diode law of the ibias and ileak inputs, about 0.9 V at 1 uA and 0.63 V at 1 nA at 27 C
    parameter real diode_current = 8.4e-17 from (0:inf);
    parameter real diode_slope = 1.5 from (0:inf);

    // Smoothing widths of the comparator, the logic inputs and the leak mirror's output
    parameter real compare_width = 1e-3 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);
    parameter real leak_saturation = 0.1 from (0:inf);

    // Time constants of the state nodes: the latch's edge and the clearing of the two timers
    parameter real latch_time = 2e-9 from (0:inf);
    parameter real clear = 20e-9 from (0:inf);

    // Window below vth in which the time step is bounded, so that a step cannot jump over the crossing
    parameter real window = 20e-3 from (0:inf);

    // Capacitance of each state node, so that its currents are microamps, and a leak that keeps each node defined
    // at the operating point
    parameter real state_capacitance = 1e-12 from (0:inf);
    parameter real state_leak = 1e-12 from (0:inf);

    real bias_current, leak_current, half, code, passing, lsb;
    real crossed, started, latched, set, hold, done, on, counting, clearing, slack;
    real pull_up, pull_down, bound;

    analog begin
        // Inputs ibias and ileak, each a diode to vss whose current the model reads back
        bias_current = diode_current * (limexp(V(ibias, vss) / (diode_slope * $vt)) - 1.0);
        leak_current = diode_current * (limexp(V(ileak, vss) / (diode_slope * $vt)) - 1.0);
        I(ibias, vss) <+ bias_current;
        I(ileak, vss) <+ leak_current;

        // Weight code and pre, read at vdd/2
        half = 0.5 * V(vdd, vss);
        code = 8.0 * `STEP(V(w3, vss) - half, logic_width) + 4.0 * `STEP(V(w2, vss) - half, logic_width)
             + 2.0 * `STEP(V(w1, vss) - half, logic_width) + `STEP(V(w0, vss) - half, logic_width);
        passing = `STEP(V(pre, vss) - half, logic_width);
        lsb = lsb_ratio * bias_current;

        // Supply: the bias branch and the comparator at rest, and a selected bit's current to vmem or to vss
        I(vdd, vss) <+ static_ratio * bias_current;
        I(vdd, vmem) <+ lsb * code * passing;
        I(vdd, vss) <+ lsb * code * (1.0 - passing);

        // Membrane capacitance and the leak mirror, which stops as vmem reaches vss
        I(vmem, vss) <+ cmem * ddt(V(vmem, vss));
        I(vmem, vss) <+ leak_ratio * leak_current * tanh(V(vmem, vss) / leak_saturation);

        // Comparator delay: the timer runs from 0 to 1 over the delay while vmem is above vth. It clears when vmem
        // falls back before the delay is out, and once the latch has set. Once reset has started to rise it holds,
        // because the reset pulls vmem below vth within nanoseconds and the latch must not lose that race.
        crossed = `STEP(V(vmem, vth), compare_width);
        started = `STEP(V(reset_state) - 0.05, 0.01);
        latched = `STEP(V(reset_state) - 0.9, 0.01);
        counting = crossed * (1.0 - latched);
        clearing = (1.0 - crossed) * (1.0 - started) + latched;
        I(delay_state) <+ state_capacitance * ddt(V(delay_state)) + state_leak * V(delay_state);
        I(delay_state) <+ -state_capacitance * (counting / delay - clearing * V(delay_state) / clear);

        // Reset latch: set when the timer runs out, held until the width timer runs out
        set = `STEP(V(delay_state) - 1.0, 0.002);
        done = `STEP(V(width_state) - 1.0, 0.02);
        hold = `STEP(V(reset_state) - 0.5, 0.05) * (1.0 - done);
        I(reset_state) <+ state_capacitance * ddt(V(reset_state)) + state_leak * V(reset_state);
        I(reset_state) <+ -state_capacitance * ((set + hold - set * hold) - V(reset_state)) / latch_time;
        on = `STEP(V(reset_state) - 0.5, 0.05);

        // Width timer: runs from 0 to 1 over the pulse while reset is high, and clears only once reset is nearly low,
        // so that done stays high until the latch has let go
        slack = 1.0 - `STEP(V(reset_state) - 0.1, 0.02);
        I(width_state) <+ state_capacitance * ddt(V(width_state)) + state_leak * V(width_state);
        I(width_state) <+ -state_capacitance * (on / pulse - slack * V(width_state) / clear);

        // Reset switch from vmem to vss
        I(vmem, vss) <+ on * V(vmem, vss) / reset_resistance;

        // Spike buffer: a pull-up and a pull-down whose resistance into the load gives the measured 10 to 90 % edges
        pull_up = on * 2.2 * load / rise;
        pull_down = (1.0 - on) * 2.2 * load / fall;
        I(vdd, spike) <+ pull_up * V(vdd, spike);
        I(spike, vss) <+ pull_down * V(spike, vss);

        // Bound the time step near vth, while the timers run, and at each edge of the latch. The state nodes
        // change faster than the circuit's own truncation error sees, so without a bound one step can cover the
        // whole delay, and a step much longer than the latch's time constant makes the latch ring. Near the end of
        // each timer the bound shrinks with the time left, so the step comes down to the latch's in a few steps.
        bound = 1.0;
        if (V(vmem, vth) > -window)
            bound = delay / 4.0;
        if (V(delay_state) > 1e-3)
            bound = min(bound, max(latch_time / 2.0, min(delay / 10.0, (1.0 - V(delay_state)) * delay / 2.0)));
        if (V(reset_state) > 1e-3)
            bound = min(bound, max(latch_time / 2.0, min(pulse / 10.0, (1.0 - V(width_state)) * pulse / 2.0)));
        if (V(reset_state) > 1e-3 && V(reset_state) < 0.999)
            bound = latch_time / 2.0;
        $bound_step(bound);
    end
endmodule
