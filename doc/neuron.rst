Neuron
======

The cell ``neuron`` is the leaky integrate-and-fire neuron with its 4-bit weighted synapse, laid out whole from the primitives. The input current and the synapse charge the membrane capacitor Cmem on vmem from vss. When vmem reaches vth the comparator trips, the reset path pulls vmem back to vss for the refractory period and drives a pulse on spike, and the membrane starts charging again. The firing rate therefore follows the input current.

The datasheet, ``doc/datasheet/neuron.md``, gives the neuron's pins, operating conditions, every row at every corner with its margin, and the usable weight resolution across neurons, all generated from one recorded sign-off run by ``make datasheet``. This guide explains the design behind those figures.

Design
------

The neuron holds four parts, each signed off as a cell of its own, and no ideal element.

.. list-table::
   :header-rows: 1

   * - Part
     - Guide
     - Function in the neuron
   * - ``synapse``
     - ``doc/synapse.rst``
     - the reference mirror, the bias branch that makes vbp, and the weight DAC that delivers code x 100 nA into vmem while pre is high
   * - ``comparator``
     - ``doc/comparator.rst``
     - vmem on its plus input and vth on its minus input, its output cout falling when vmem rises through vth
   * - ``refractory``
     - ``doc/refractory.rst``
     - the level-sensitive reset of vmem, the one-shot, the restore boost on cout, the spike buffer and the 1:1 leak mirror from ileak onto vmem
   * - Cmem
     - this guide
     - a cap_mim_m3_1 plate of 17.7 x 27.865 um, 1.000 pF at tt, with vmem on its top plate and its met3 bottom plate on vss

Every PMOS current of the neuron comes from vbp, the gate of the synapse's ten bias units, so the only current that the cell draws from vdd at rest is the 1 uA bias branch and the comparator's 0.3 uA tail. ibias and ileak come from outside and do not flow in vdd.

The schematic ``xschem/neuron.sch`` places the symbols ``xschem/synapse.sym``, ``xschem/comparator.sym`` and ``xschem/refractory.sym`` and the plate, and is the LVS reference. ``make layout`` netlists it with the three blocks as subcircuits into ``build/netlist/neuron.spice``, and LVS matches their devices one by one. Its symbol is ``xschem/neuron.sym``. The schematic and both new symbols are hand-written.

Ports
-----

Every port is on met4, so that a router above the cell reaches it. vdd and vss are rails across the whole width of the cell, vdd along the lower edge and vss along the upper edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Place in the cell (um)
   * - vdd
     - supply
     - 3.3 V nominal, 3.0 to 3.6 V
     - rail, y 0 to 0.8
   * - vss
     - supply
     - ground, the only net that taps the substrate
     - rail, y 67.22 to 68.02
   * - ibias
     - input
     - 1 uA sunk into the cell, input of the reference mirror
     - pad at (12.3, 12.3)
   * - ileak
     - input
     - leak current sunk into the cell, 1 nA nominal, mirrored 1:1 onto vmem; 0 A turns the leak off
     - pad at (40.7, 3.2)
   * - vth
     - input
     - firing threshold, 1.2 V nominal
     - pad at (64.8, 19.7)
   * - vmem
     - inout
     - membrane node, for an input current or a bench that holds or reads the membrane
     - trunk at x 33.1, y 4.2 to 63.7
   * - w3 to w0
     - input
     - weight bits, 3.3 V logic
     - pads at x 25.6, y 65.9, 64.9, 63.9 and 62.8
   * - pre
     - input
     - presynaptic pulse, 3.3 V logic
     - pad at (25.6, 59.7)
   * - spike
     - output
     - spike pulse, 3.3 V logic, for a load of up to 200 fF
     - pad at (24.6, 7.8)

Operation
---------

Feed 1 uA into ibias and the leak current into ileak, each from a source that is not vdd, and hold vth at the threshold. With the weights or pre low and no input, the leak holds vmem at vss.

A current I into vmem charges Cmem to vth in Cmem x vth / (I - ileak). The comparator then trips, reset rises, and the reset switch pulls vmem to vss. reset stays high until cout has recovered and the one-shot has run out, and spike follows it through the buffer. The period is the charging time plus this dead time, the comparator's delay and the reset pulse.

A pulse on pre adds code x 100 nA x the pulse width to vmem, where the code is w3 to w0. Change the weights while pre is low.

ngspice solves the operating point with Cmem open, so a bench or a tile simulation that has input current flowing at the operating point sees vmem driven past vth. Step the input on after the operating point. The reset is level-sensitive, so a neuron that starts with vmem above vth resets itself.

Layout
------

``cells/neuron.py`` places the three blocks whole and draws the plate and the neuron's own routes over them. The refractory cell lies along the lower edge, the synapse above it, and the comparator at the right, turned a quarter clockwise, with its NMOS rings facing the synapse and its input pair along the right edge. Blocks of a well and of the substrate sit 0.4 um apart. There is no neuron-level ring, and the thick-oxide marker covers the whole cell. The floor plan below is generated from ``build/gds/neuron.gds`` by ``doc/neuron_floorplan.py``. Run ``python doc/neuron_floorplan.py`` again after a change to the layout.

.. image:: neuron_floorplan.png
   :alt: The neuron's floor plan: the synapse with Cmem over its array at the upper left, the refractory cell along the lower edge, and the comparator turned on its side at the right.

The plate lies inside the outline of the synapse's unit array (design review, finding 27), 2.6 um above the array's lower edge, and its met3 bottom plate on vss shields the array from vmem. It is 17.7 um wide, narrower than the 18.4 um that would fill the array, so that it keeps 0.67 um, half of Magic's 1.34 um spacing from capm to other met3, inside the cell's left edge, where a neighbour's met3 may then run up to the edge. It is 27.865 um tall to keep 1.000 pF at tt. The bottom plate joins the synapse's vss line right of the array in met3, below the plate.

The neuron's own routes run in met3 and met4 over the blocks and away from the plate.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - vmem
     - a met4 trunk over the synapse's out line, with via3 onto it, from the refractory cell's vmem track up to the comparator's plus input, and a met4 branch from the plate's top connection
   * - cout
     - the comparator's out wire down in met3 to a line under the synapse's crossings, and across to the refractory cell's cout track
   * - vbp
     - the synapse's lowest met3 crossing, which carries vbp, on right to the comparator's sources, and down in met3 to the refractory cell's bypass pad
   * - vdd
     - the refractory cell's PMOS ring up to the array's ring in met3 at the left edge, and the met4 rail on the refractory cell's PMOS ring and the comparator's sources ring
   * - vss
     - met1 across the gap from the refractory cell's NMOS ring to the reference mirror's ring, a met3 stub from the synapse's dump drain line to the comparator's load ring, and the met4 rail on the synapse's NMOS logic ring

The cell is 67.525 x 68.02 um, 4593.1 um2, within the specification's 6000 um2 row and the plan's 5500 um2 target. ``tests/test_neuron.py`` prints each block's area against its line of the plan's budget and checks it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Line (um2)
   * - comparator
     - 1448.7
     - 1500
   * - synapse, with mirror_ref
     - 2603.9
     - 2900
   * - refractory
     - 395.9
     - 500
   * - neuron-level routing and gaps
     - 144.6
     - 600
   * - neuron
     - 4593.1
     - 5500 target, 6000 limit

Signoff's drc, lvs, pex and lef pass on the cell. LVS matches 166 devices and 12 ports. The RC extraction holds 927 fF and about 7800 resistors of wiring.

Digital part
------------

The weight register and the spike counter are written in Verilog in ``verilog/`` and stay outside the signed-off cell, which holds no ideal element. A tile places them in its logic beside each neuron. In ngspice they run beside the neuron through d_cosim, as the ``spikes`` bench shows.

Weight register
~~~~~~~~~~~~~~~

``verilog/weight_register.v`` holds the neuron's code. It loads data on the rising edge of clock while load is high, holds its code while load is low, and clears at once while reset_n is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clock
     - input
     - 1
     - loads on the rising edge
   * - reset_n
     - input
     - 1
     - clears weight at once while low
   * - load
     - input
     - 1
     - load enable, sampled at the rising clock edge
   * - data
     - input
     - 4
     - the code to load, data[3] the most significant bit
   * - weight
     - output
     - 4
     - the register, weight[3] to weight[0] for the neuron's w3 to w0

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Function
   * - weight
     - 4
     - 0
     - the synapse's code, 0 to 15, each LSB 100 nA while pre is high

Change the code while pre is low, because the synapse's switches follow w3 to w0 at once.

Spike counter
~~~~~~~~~~~~~

``verilog/spike_counter.v`` counts the rising edges of spike. It ignores falling edges, wraps from 255 to 0, and clears at once while reset_n is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - spike
     - input
     - 1
     - the neuron's spike, counted on its rising edge
   * - reset_n
     - input
     - 1
     - clears count at once while low
   * - count
     - output
     - 8
     - the count, count[7] the most significant bit

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Function
   * - count
     - 8
     - 0
     - spikes since the reset, modulo 256

Tests
~~~~~

``make verilog-test`` compiles each module with its testbench in Icarus Verilog (``iverilog -g2005``) and runs it with ``vvp``. Each testbench prints every check as it runs and ends with ``$fatal``, which makes ``vvp`` exit with 1, when any check fails. ``tests/test_verilog.py`` runs the same target from pytest.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Checks
   * - ``verilog/weight_register_tb.v``
     - clear under reset, a clock edge during reset, a load of each of the 16 codes, hold while load is low, hold after a single load, and clear on reset without a clock edge
   * - ``verilog/spike_counter_tb.v``
     - clear under reset, a spike during reset, one spike, five back-to-back spikes of 1 ns with 1 ns gaps, the rising and falling edges of a long spike, 255 spikes, the wrap to 0 and the count after it, and clear on reset with spike high

The planted bug ``tests/faults/spike_counter_both_edges.patch`` makes the counter wake on both edges of spike. The counter testbench fails with it at its first spike check, which reads 2 for one spike.

d_cosim build
~~~~~~~~~~~~~

``make verilog``, which ``make`` runs too, builds ``build/verilog/weight_register.so`` and ``build/verilog/spike_counter.so``. It runs ngspice's ``vlnggen`` script on each module, which calls Verilator and g++ and writes the library. The build fails with a message when Verilator is not on ``PATH``, when ``vlnggen`` is not beside ngspice, when ``vlnggen`` writes no library, or when a compile line holds ``-march=native``. The compile lines are kept in ``build/verilog/MODULE.build.log``.

d_cosim opens each library with ``RTLD_GLOBAL``. Two Verilator libraries define the same names, so the second one loaded calls the first one's code and ngspice crashes. ``make verilog`` therefore links each library a second time with ``-Wl,-Bsymbolic``, so that each calls its own code.

In a deck, place each module as a d_cosim instance. ``xschem/weight_register.sym`` and ``xschem/spike_counter.sym`` write the instance lines, with inputs and outputs in the modules' port order and each vector's most significant bit first. Bridge each analog signal in with an ``adc_bridge`` and each output out with a ``dac_bridge``.

.. code-block:: spice

   Aregister [ clock_bit reset_bit load_bit data3_bit data2_bit data1_bit data0_bit ]
   + [ weight3_bit weight2_bit weight1_bit weight0_bit ] weight_register
   Acounter [ spike_bit reset_bit ] [ count7_bit count6_bit count5_bit count4_bit
   + count3_bit count2_bit count1_bit count0_bit ] spike_counter
   .model weight_register d_cosim simulation="build/verilog/weight_register.so" irreversible=1
   .model spike_counter d_cosim simulation="build/verilog/spike_counter.so" irreversible=2

Place each module once in a deck. ngspice's Verilator shim keeps an instance's last outputs in static data, and a second instance of the same library shares them. Give each d_cosim instance its own ``irreversible`` place. With two instances at the same place, ngspice 45 warns of a duplicate value and crashes as the transient starts. A library that does not load draws only a message, and ngspice runs on with the digital part doing nothing, so read ngspice's output for ``d_cosim failed to load``. The characterization engine fails a run on each of these.

Results
-------

All figures in this section come from ``signoff run signoff/neuron.toml`` at commit b41e848, on the neuron extracted with RC parasitics, unless a line names another run. The verdict was ``SIGNOFF OPEN neuron (not signed off): 6 passed; open: spec``, and spec is open only on the rows of ``signoff/pending``. ``doc/characterization.rst`` describes the static, dac, pulse, rate and kick benches, and gives their figures on the schematic.

Static current
~~~~~~~~~~~~~~

The row ``static_current`` holds the current into vdd with the weights and pre low and no input, at every combination of -40, 27 and 125 C with 3.0, 3.3 and 3.6 V at each corner. It is met at all 27 points of each corner, from 1.3104 to 1.3174 uA against 2 uA. The highest is 1.3174 uA at ff_hot, -40 C and 3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C: 3.0 / 3.3 / 3.6 V (uA)
     - 27 C: 3.0 / 3.3 / 3.6 V (uA)
     - 125 C: 3.0 / 3.3 / 3.6 V (uA)
   * - tt
     - 1.3118 / 1.3144 / 1.3170
     - 1.3108 / 1.3131 / 1.3153
     - 1.3114 / 1.3133 / 1.3152
   * - ss_cold
     - 1.3116 / 1.3142 / 1.3167
     - 1.3105 / 1.3128 / 1.3149
     - 1.3104 / 1.3123 / 1.3141
   * - ff_hot
     - 1.3122 / 1.3148 / 1.3174
     - 1.3112 / 1.3135 / 1.3157
     - 1.3133 / 1.3153 / 1.3173

By hand the current is the 1 uA bias branch and the comparator's 0.3 uA tail, 1.3 uA, which the tt figure at 27 C and 3.3 V, 1.3131 uA, exceeds by 1.0 %. The comparator's 0.1 uA second-stage load carries current only while that stage pulls cout low, and at rest cout is high. Leakage at 125 C adds less than 0.003 uA.

Weight DAC
~~~~~~~~~~

The DAC rows are judged on the neuron, with vmem held at 0.6 V and the leak mirror's 1 nA on vmem, which the endpoint fit takes out. Every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - ``dac_dnl_c01`` to ``dac_dnl_c15``, 3 sigma over 40 samples at tt
     - within 0.5 LSB
     - worst at code 8, -0.257 to +0.249 LSB
   * - ``dac_inl_c01`` to ``dac_inl_c14``, 3 sigma over 40 samples at tt
     - within 1 LSB
     - worst -0.137 LSB at code 10 and +0.137 LSB at code 5
   * - ``dac_dnl_nominal``
     - at most 0.5 LSB
     - 0.0015, 0.0025 and 0.0011 LSB at tt, ss_cold and ff_hot
   * - ``dac_inl_nominal``
     - at most 1 LSB
     - 0.0013, 0.0022 and 0.0009 LSB
   * - ``dac_lsb_spread``, sigma/mean of ``lsb_na`` over 40 samples at tt
     - at most 2.2 %
     - 1.08 %

The synapse's own sign-off read -0.271 to +0.275 LSB at code 8 and a spread of 1.18 % (``doc/synapse.rst``). The two sets of 40 samples differ by up to 0.026 LSB, under a tenth of the figure, within the 11 % by which the plan says a 40-sample sigma is itself uncertain. Without mismatch the two agree within 0.0001 LSB.

Pulse charge
~~~~~~~~~~~~

The project's row ``pulse_charge_error`` holds the charge of a 1 us pulse in steady operation at codes 1, 8 and 15, with vmem held at 0.1 and 1.1 V, within 0.1 LSB. Each window is taken less the same window with pre low, so the leak mirror's current drops out (design review, finding 26).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``pulse_charge_error`` (LSB)
     - ``pulse_first_charge_error`` (LSB), stretch
   * - tt
     - +0.040
     - -0.247
   * - ss_cold
     - -0.054
     - -0.266
   * - ff_hot
     - +0.053
     - -0.315

Firing rate
~~~~~~~~~~~

The rate bench steps 10 nA, 100 nA and 1 uA into vmem after the operating point, with 1 nA of leak, and takes the rate from the mean period of the spikes after the first.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 nA (kHz)
     - 100 nA (kHz)
     - 1 uA (kHz)
     - ``rate_slope_low``
     - ``rate_slope_high``
     - ``refractory`` (ns)
   * - tt
     - 6.557
     - 67.59
     - 489.8
     - 1.013
     - 0.860
     - 219.0
   * - ss_cold
     - 5.899
     - 61.13
     - 452.8
     - 1.015
     - 0.870
     - 228.7
   * - ff_hot
     - 7.413
     - 75.06
     - 528.0
     - 1.005
     - 0.847
     - 221.8

The lower decade's slope meets its stretch row of 0.9 to 1.1 at every corner, and the leak lifts it above 1. The upper decade's slope misses the row's 0.9 at every corner, which ``signoff/pending`` lists. The dead time at 1 uA is about 0.68 us, the comparator's delay of about 467 ns (``doc/comparator.rst``) and the 219 ns reset, against the plan's 350 ns. The plan lets the comparator's offset rows win every trade against its delay.

The kick bench's known charge of 0.6 pC lifts vmem by 0.531 V at tt, so vmem carries 1.130 pF: the 1.000 pF plate and 0.130 pF of the comparator's input, the drains on vmem and the wiring. By hand the period at 100 nA is 1.130 pF x 1.2 V / 99 nA + the dead time. The dead time from the 1 uA period, 2.042 us, less 1.130 pF x 1.2 V / 999 nA, is 0.684 us, so the hand period is 14.38 us against the 14.79 us that the rate bench reads, 2.8 % short. The capacitance of the pair's gate changes with vmem, which the single figure of 1.130 pF does not follow.

Reset kick
~~~~~~~~~~

The kick bench compares a 400 ns code-15 pulse on pre that starts as the reset ends with the same pulse 5 us later, each less the same window with pre low (design review, finding 24). The one reading after the reset is higher by 0.130, 0.114 and 0.123 LSB at tt, ss_cold and ff_hot, against 0.03 to 0.05 LSB on the schematic. The stretch row ``kick_charge_difference`` prints it with no limit. It is more than the 0.1 LSB that ``pulse_charge_error`` allows a pulse in steady operation, so ``signoff/pending`` lists it. The cause after extraction has not been traced.

Spike count
~~~~~~~~~~~

The figures in this subsection come from ``signoff run signoff/neuron.toml`` at commit 92d6858, on the neuron extracted with RC parasitics. Its verdict was ``SIGNOFF OPEN neuron (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals``, with spec open only on the ``model_rate`` rows that ``signoff/pending`` lists.

The spikes bench loads code 11 into the weight register at 0.4 us, steps 1 uA into vmem at 1 us, and gives 1 us pulses on pre every 4 us from 2 us, all with 200 fF on spike. The counter takes spike through a bridge whose thresholds sit at 45 % and 55 % of vdd. ``analog_spikes`` counts the rising crossings of spike through vdd/2 in the waveform over the 75 us run, and ``count_error`` is the counter's value less that count.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - ``analog_spikes``
     - ``count_error``
   * - tt
     - 3.3
     - 41
     - 0
   * - ss_cold
     - 3.3
     - 37
     - 0
   * - ff_hot
     - 3.3
     - 44
     - 0
   * - tt
     - 5.0
     - 39
     - 0
   * - ss_cold
     - 5.0
     - 37
     - 0
   * - ff_hot
     - 5.0
     - 43
     - 0

``spike_count_match`` and ``spike_count_total`` are met at every corner, and so are the stretch rows ``operation_5v0`` and ``operation_5v0_total``. The register read code 11 at the end of every run. By hand, vmem takes 1.130 pF x 1.2 V, 1.356 pC, for each spike. The input and the pre pulses give 1 uA + 11 x 100 nA x 1/4, 1.275 uA on average, less the 1 nA leak, so charging takes 1.064 us, and with the 0.684 us dead time of the rate bench the period is 1.748 us. The 74 us after the input steps on then hold 42 spikes at tt, against the 41 that the bench counts.

Power-up
~~~~~~~~

The figures in this subsection come from ``signoff run signoff/neuron.toml`` at commit bf4bc67, on the neuron extracted with RC parasitics. Its verdict was ``SIGNOFF PASS neuron: 7 passed; not applicable: rebuilt, goals``. ``doc/characterization.rst`` describes the power-up bench.

The project's binding row ``powerup_first_spike`` holds the first spike after the supply ramp within 1.5 steady periods of the ramp's end, in the latest of the three cases. It is met at every corner, at 0.851 periods at tt, 0.966 at ss_cold and 0.807 at ff_hot.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - First spike (periods)
     - First spike after the ramp (us)
     - Steady period (us)
     - First release (us)
     - vmem as the ramp ends (V)
   * - 10 nA, ramp
     - tt
     - 0.851
     - 129.9
     - 152.7
     - 4.17
     - 0.183
   * - 10 nA, ramp
     - ss_cold
     - 0.892
     - 151.3
     - 169.7
     - 5.02
     - 0.130
   * - 10 nA, ramp
     - ff_hot
     - 0.807
     - 109.2
     - 135.3
     - 3.36
     - 0.249
   * - 1 uA, ramp
     - tt
     - 0.178
     - 0.363
     - 2.042
     - 4.17
     - 1.285
   * - 1 uA, ramp
     - ss_cold
     - 0.966
     - 2.134
     - 2.209
     - 5.01
     - 0.004
   * - 1 uA, ramp
     - ff_hot
     - 0.203
     - 0.384
     - 1.895
     - 3.36
     - 1.275
   * - 1 uA at the operating point
     - tt
     - 0.052
     - 0.105
     - 2.032
     - 0.251
     - 1.200
   * - 1 uA at the operating point
     - ss_cold
     - 0.040
     - 0.088
     - 2.200
     - 0.247
     - 1.200
   * - 1 uA at the operating point
     - ff_hot
     - 0.060
     - 0.112
     - 1.886
     - 0.255
     - 1.200

While vdd ramps, the comparator's output stays low until the bias comes up, so the reset holds vmem at vss. It first lets go at 4.17 us at tt, 5.02 us at ss_cold and 3.36 us at ff_hot, with vdd at 42, 50 and 34 % of its final value. The bias branch's stack thus needs about half the ramp at ss_cold and -40 C, as the design review's finding 29 expected.

At 10 nA vmem then charges from where the ramp left it, 0.13 to 0.25 V. The ramp lifts vmem through the capacitance of the devices on it, about 2.5 times as far as the input does after the release at tt, so the first spike comes 11 to 19 % of a period earlier than a steady period would bring it. At 1 uA the neuron already fires during the ramp, with vth ramping too. At ss_cold a spike is still high as the ramp ends, and its edge came during the ramp, so the first spike counted is the next one, 0.966 periods later. That case sets the row's worst margin, 36 %.

With 1 uA present at the operating point, vmem starts at vth with the reset half on and sinking the input, and the neuron leaves that point within 0.11 us and fires at its steady rate. The level-sensitive reset thus keeps the neuron from latching (design review, finding 6).

The first spike at 10 nA at tt has a hand value of 128.0 us after the ramp, from vmem's 0.183 V at the ramp's end, the membrane bench's 1.128 pF, 10 nA less the 1.001 nA leak, and the comparator's 0.467 us delay. The bench reads 129.9 us, 1.5 % later.

Standalone, the bench took 113 s of CPU time at tt, 111 s at ss_cold and 118 s at ff_hot on the extracted neuron.

Corner crossings
~~~~~~~~~~~~~~~~

``make crossings`` ran every binding row but ``cell_area`` and the ``model_rate`` rows at 45 points: tt, and ss and ff with passives low and high, each at -40, 27 and 125 C and at 3.0, 3.3 and 3.6 V. The run started at commit 765a6e5 on 6 cores and took 4.5 CPU hours and 45 minutes. Its record counts 7 changed files, because the study counted them as it ended. The engine and the benches had not changed since that commit. ``doc/crossings.md`` gives every row, and ``doc/characterization.rst`` describes the study.

No point of the grid breaks a row. Sign-off's points hold the grid's worst for the static current, the DAC's nominal rows, the spike counts, the reset residue and the vbp kick. These rows are worst off the named corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the grid
     - At
     - Worst at sign-off's points
   * - ``mirror_sigma``
     - 0.78 %, 22 % margin
     - ff_low_-40c_3v6
     - 0.62 % at tt
   * - ``dac_dnl_c08``
     - -0.287 LSB, 43 % margin
     - ss_low_-40c_3v3
     - -0.257 LSB at tt
   * - ``dac_lsb_spread``
     - 0.0122, 44 % margin
     - ss_low_-40c_3v3
     - 0.0108 at tt
   * - ``comparator_offset_3sigma``
     - -6.06 mV, 33 % margin
     - ff_low_125c_3v0
     - -5.97 mV at tt
   * - ``pulse_charge_error``
     - 0.056 LSB, 44 % margin
     - ss_low_27c_3v6
     - -0.054 LSB at ss_cold
   * - ``powerup_first_spike``
     - 0.993 periods, 34 % margin
     - tt_nom_-40c_3v6
     - 0.966 periods at ss_cold

Sign-off samples mismatch at tt alone. The DAC's and the mirror's mismatch rows are worse at -40 C. That fits a device at a fixed current running at a higher gm/Id when cold, which turns the same threshold spread into more current spread. The comparator's offset sigma moves by under 1 % over its sampled points. The reference mirror's sigma is the nearest its limit. The 95 % chi-square interval of a sigma from 40 samples runs up to 1.28 times the figure, which is 1.00 % here, at the row's limit. So ``make mc`` should sample the mirror at ff_low_-40c_3v6 as well as at tt.

Faults
~~~~~~

Every fault of the neuron is caught. The two of the analog blocks are built by ``make neuron-views``, which remakes only the views of the neuron and the three blocks it holds. The two of the counter share one patch, which makes the counter count both edges of spike. The first runs the Icarus testbenches, and the second rebuilds the d_cosim libraries with ``make verilog`` and runs the spikes bench. All four figures come from the run at commit 92d6858, which read the same figures for the two analog faults as the run at b41e848.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure with the fault
   * - ``msb_unit_removed``
     - ``dac_dnl_c08``
     - -1.258 to -0.745 LSB, 3 sigma over 40 samples at tt, against 0.5 LSB
   * - ``comparator_half_w``
     - ``comparator_offset_3sigma``
     - -17.25 to -4.03 mV, against 9 mV
   * - ``spike_counter_both_edges``
     - ``make verilog-test``
     - the counter testbench fails, reading 2 for one spike
   * - ``spike_counter_both_edges_cosim``
     - ``spike_count_match``
     - 37 to 44 spikes, against 0

Model
~~~~~

``doc/model.rst`` describes the neuron's Verilog-A model, which a tile-level simulation places in place of the extracted neuron. The specification's ``model_rate`` rows compare its firing rate with the extracted neuron's at 10, 31.6, 100 and 316 nA and 1 uA, and all fifteen are met, within -0.44 to +3.15 % against 10 %, in ``signoff run signoff/neuron.toml`` at commit 5d2ed57. With the model's rows taken out of ``signoff/pending``, the run at commit 8226a94 gave ``SIGNOFF PASS neuron: 7 passed; not applicable: rebuilt, goals``. The rows that ``signoff/pending`` still holds are the project's own, which signoff does not judge.

What is open
~~~~~~~~~~~~

The rows that the neuron does not meet yet stand in ``signoff/pending``. These concern the neuron itself.

.. list-table::
   :header-rows: 1

   * - Row
     - Why
   * - ``regsyn:miss:rate_slope_high``
     - the upper decade's slope, 0.847 to 0.870 against 0.9, set by the comparator's delay
   * - ``regsyn:miss:kick_charge_difference``
     - a pulse that starts as the reset ends delivers 0.114 to 0.130 LSB more than one at rest
   * - ``regsyn:stretch:leakage_125c``
     - the leak bench is not written yet
