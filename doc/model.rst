Neuron model
============

The neuron model is a behavioural view of the cell ``neuron`` in Verilog-A, for tile-level simulations in which hundreds of extracted neurons would take too long. You place it in ngspice in place of the extracted netlist, with the same pins in the same order. It fires at the extracted neuron's rate within the specification's 10 % at every corner and at every input from 10 nA to 1 uA, and it keeps the parameters of each corner in a file of their own.

Design
------

``va/neuron.va`` holds the module ``neuron_va``, which ``make va`` compiles with OpenVAF into ``build/va/neuron.osdi``. ``va/neuron_model.spice`` wraps it in the subcircuit ``neuron_model`` with the neuron's pins, so that a bench places it through the same DUT symbol, ``benches/dut_neuron.sym``, as the extracted neuron. ``va/params/CORNER.spice`` holds the parameters of each corner of the specification.

.. list-table::
   :header-rows: 1

   * - Part of the neuron
     - What the model does
   * - membrane
     - vmem charges the capacitance ``cmem`` from the current into the vmem pin and from the synapse
   * - synapse
     - while pre is high, the code on w3 to w0 times ``lsb_ratio`` times the current into ibias flows from vdd into vmem. While pre is low the same current flows from vdd to vss, as the dump path does. The weight and pre inputs switch at vdd/2
   * - leak mirror
     - ``leak_ratio`` times the current into ileak leaves vmem, and falls off as vmem nears vss, where the mirror's output leaves saturation
   * - comparator
     - when vmem passes the voltage on vth, a timer runs for ``delay``. If vmem falls back below vth before the timer runs out, the timer clears
   * - reset path
     - when the timer runs out, reset rises and holds vmem at vss through 4 kOhm for ``pulse``, the width of the reset at spike
   * - spike buffer
     - spike follows reset, pulled to vdd or vss through the resistance that gives the drawn buffer's ``rise`` and ``fall`` from 10 to 90 % into 200 fF
   * - supply
     - ``static_ratio`` times the current into ibias flows from vdd to vss, the figure that the static bench measures on the extracted neuron, besides the synapse's current and spike's edges

ibias and ileak are each a diode to vss, about 0.9 V at 1 uA and 0.63 V at 1 nA at 27 C, whose current the model reads back. vth and the logic inputs draw no current.

The model keeps its state in three internal nodes, each between 0 and 1: the comparator's timer, the reset latch and the width timer. Each moves by smooth functions alone, with no ``@(cross())``, ``@(timer())`` or ``$abstime``, because OpenVAF runs an event's body on every time step, so a state set there is true from time 0 (the plan's Hazards). Once the reset has started to rise, the comparator's timer holds until the latch has set. Without that, the reset pulls vmem below vth within nanoseconds at low inputs, where vmem stands only millivolts above vth, and the latch would settle half set.

ngspice's time step does not see the internal nodes, so a single step of 1 us at 10 nA would step over the whole delay and leave the latch ringing. The model therefore bounds the time step with ``$bound_step``: to a quarter of the delay when vmem is within 20 mV of vth, to a tenth of the delay or the pulse while a timer runs, shrinking with the time left near each timer's end, and to 1 ns while the latch switches. Elsewhere it sets no bound, so between spikes a simulation takes the steps that the rest of the circuit asks for.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function in the model
   * - vdd
     - supply
     - feeds the static current, the synapse and spike's pull-up
   * - vss
     - supply
     - takes the leak, the reset and every current the model draws
   * - ibias
     - input
     - sinks the bias current into a diode to vss, and sets the LSB and the static current
   * - ileak
     - input
     - sinks the leak current into a diode to vss, and sets the leak from vmem
   * - vth
     - input
     - the threshold, read without current
   * - vmem
     - inout
     - the membrane, on ``cmem``
   * - w3, w2, w1, w0
     - input
     - the weight code, w3 the most significant bit, read at vdd/2
   * - pre
     - input
     - gates the synapse's current onto vmem while high, read at vdd/2
   * - spike
     - output
     - high for the reset's width

Parameters
----------

``va/parameters.py`` writes ``va/params/CORNER.spice`` for each corner of ``signoff/neuron.limits.toml`` from the tables of a sign-off run, ``build/signoff/neuron/spec/values.csv``, and from the extracted neuron, ``build/extracted/neuron.spice``. ``make model-parameters`` runs it after ``make extract``. Each file names the run that made its tables, and each parameter names its source beside it. None is fitted to the firing rates that the model bench compares.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source at each corner
   * - ``cmem``
     - membrane capacitance
     - the drawn plate's capacitance from the kit's ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` at the corner's capacitor setting, plus the fixed capacitance on vmem: the row ``membrane_capacitance`` less the plate
   * - ``delay``
     - comparator's delay from vth to the reset
     - the row ``comparator_delay``
   * - ``pulse``
     - reset's width
     - the row ``refractory``, the width of the reset at spike in the rate bench at 1 uA
   * - ``rise``, ``fall``
     - spike's edges into 200 fF
     - the rows ``spike_rise`` and ``spike_fall``
   * - ``leak_ratio``
     - leak from vmem over the current into ileak
     - the row ``leak_ratio``
   * - ``lsb_ratio``
     - LSB over the current into ibias
     - the row ``dac_lsb`` over 1 uA
   * - ``static_ratio``
     - vdd current at rest over the current into ibias
     - the row ``static_current`` at the corner's own supply and temperature, over 1 uA

The membrane bench measures the charge that lifts vmem from vss to vth with the neuron idle, and ``membrane_capacitance`` is that charge over vth. It holds the plate, the extracted wiring on vmem and the devices on vmem, whose capacitance changes with vmem. The fixed part is what is left after the plate, 0.126 to 0.132 pF over the corners, of which 51.8 fF is the wiring that the extraction writes on vmem. You can change the capacitor corner alone by recomputing the plate from the kit's values and keeping the fixed part. The plate alone, or the plate and the wiring, would leave the model's charge 11 % and 7 % short at tt. By hand from the model's period at 100 nA in the run below, the plate and the wiring alone would take the model 10.1 % fast there, past the row.

Using the model
---------------

Build the library with ``make va``, which needs ``openvaf`` on your ``PATH``. Load it before ngspice reads the circuit, include one corner's parameters and then the wrapper, and place ``neuron_model`` as you would place ``neuron``.

.. code-block:: spice

   .include va/params/tt.spice
   .include va/neuron_model.spice
   Xneuron vdd 0 ibias ileak vth vmem w3 w2 w1 w0 pre spike neuron_model
   .control
   pre_osdi build/va/neuron.osdi
   tran 1n 200u
   .endc

A ``.spiceinit`` line ``osdi build/va/neuron.osdi`` loads it as well. Each instance takes the parameters of the file you include, so a deck holds one corner. Feed ibias and ileak from current sources, as the neuron needs. Step the input on after the operating point, as for the neuron, because the operating point is solved with the membrane open.

What the model leaves out
-------------------------

The model carries the nominal neuron at each corner. It leaves these out, and a simulation that depends on them needs the extracted neuron.

* Mismatch. The model has no offset, no unit mismatch and no LSB spread between neurons.
* The comparator's slower response at low inputs. The comparator bench measures its delay with vmem rising at 1 V/us. At 10 to 316 nA vmem rises far slower, the comparator needs more overdrive, and the extracted neuron's dead time grows from about 0.69 us at 1 uA to about 1.1 us at 100 nA. The model keeps the delay of the table, so it fires up to about 3 % fast between 31.6 and 316 nA.
* The charge that the synapse's floating output cascode source carries from one pulse to the next. The model delivers code x LSB x width for every pulse, where the extracted neuron's first pulse from idle comes about 0.25 LSB short and a pulse right after a reset carries about 0.12 LSB more.
* The comparator's input range. The model fires at any vth, where the neuron needs vth within the comparator's input range.
* Power-up. The model's bias is present at once, where the neuron's bias branch needs most of a supply ramp to come up.
* Supply and temperature between the corners, and the 5.0 V stretch supply. The parameters hold at the corner's own supply and temperature.
* The synapse's headroom. The model's synapse delivers its current at any vmem.
* Noise.

Results
-------

The model rows compare the model with the extracted neuron in one run of the model bench at each corner (``doc/characterization.rst``, Model bench).

The figures come from ``signoff run signoff/neuron.toml`` at commit 5d2ed57, with the parameters that ``va/parameters.py`` wrote from the tables of the run at commit 1ed56e6. The model rows ``model_rate_10na`` to ``model_rate_1ua`` hold the error within 10 % at every corner, and every one is met, the largest at +3.15 %. The stretch rows ``model_bench_neuron_*`` and ``model_bench_model_*`` print the two rates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Extracted neuron (kHz)
     - Model (kHz)
     - Error (%)
   * - tt
     - 10 nA
     - 6.557
     - 6.654
     - +1.47
   * - tt
     - 31.6 nA
     - 21.8
     - 22.3
     - +2.26
   * - tt
     - 100 nA
     - 67.59
     - 69.69
     - +3.10
   * - tt
     - 316 nA
     - 195.3
     - 200.8
     - +2.82
   * - tt
     - 1 uA
     - 489.8
     - 490.3
     - +0.09
   * - ss_cold
     - 10 nA
     - 5.899
     - 5.978
     - +1.35
   * - ss_cold
     - 31.6 nA
     - 19.64
     - 20.04
     - +2.04
   * - ss_cold
     - 100 nA
     - 61.13
     - 62.82
     - +2.76
   * - ss_cold
     - 316 nA
     - 178.0
     - 182.5
     - +2.50
   * - ss_cold
     - 1 uA
     - 452.8
     - 453.9
     - +0.26
   * - ff_hot
     - 10 nA
     - 7.413
     - 7.386
     - -0.36
   * - ff_hot
     - 31.6 nA
     - 24.39
     - 24.84
     - +1.82
   * - ff_hot
     - 100 nA
     - 75.06
     - 77.42
     - +3.15
   * - ff_hot
     - 316 nA
     - 214.2
     - 220.6
     - +2.98
   * - ff_hot
     - 1 uA
     - 528.0
     - 525.7
     - -0.44

The model fires fast between 31.6 and 316 nA at every corner, by up to 3.15 %, for the reason under What the model leaves out. At 1 uA, where vmem rises at about the comparator bench's 1 V/us, the errors lie within 0.5 %. At 10 nA the comparator's longer delay is small against the period, and the model's leak, which falls off near vss as the mirror's does, sets the error.

The extracted neuron's rates in the model bench agree with those of the rate bench in the same run within 0.005 % at 10 nA, 100 nA and 1 uA at every corner, a second simulation of the same circuit in another deck.

Hand checks
-----------

``tests/test_model.py`` runs the model on its own against hand values, and twice beside the extracted neuron from ``signoff extract``. The model's cases take the committed parameters of tt unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Check
     - Hand value
     - Model
     - Held within
   * - first spike after 100 nA steps on, no leak
     - Cmem x vth / I + delay, 14.001 us
     - 14.006 us
     - 2 %
   * - period at 10 nA with the plate alone as Cmem, capacitors high over nominal (design review, finding 1)
     - 1.124, from the plate's 1.12489 and 1.00014 pF
     - 1.1241
     - 0.5 %
   * - rise of vmem under ten 1 us pulses of code 8, vth at 10 V
     - 10 x 8 x 100 nA x 1 us over Cmem, 7.0936 V
     - 7.1138 V
     - 2 %
   * - the same train into the extracted neuron's vmem held at 0.6 V, leak off, at tt
     - 8 pC
     - 8.0108 pC on the extracted neuron, 8.0228 pC on the model
     - 2 %, and the model within 2 % of the extracted neuron
   * - current into vmem held at 0.6 V, code 8, pre high, 1 nA into ileak, at 0.5, 1 and 2 uA into ibias
     - 8 x ``lsb_ratio`` x ibias less ``leak_ratio`` x 1 nA
     - within 0.0003 %
     - 0.01 %
   * - vdd current at rest at each corner
     - the corner's ``static_current``
     - equal
     - 0.01 %, and never above it
   * - the tt parameters against the extracted neuron at ss_cold, 10 nA (design review, finding 1)
     - above +10 %
     - +12.8 %
     - kept case

The kept case and the train on the extracted neuron run side by side on two cores and take about 50 s. The kept case reads four spikes of each side, three periods, in place of the bench's seven, because its figure lies far from its bound.

``tests/test_model_bench.py`` runs the model bench's figure code on hand values: equal trains, a model 10 % fast and 10 % slow in both orders, an error just past the row's 10 % either way, seven spikes against six, a train with no spike, a transient cut short, spikes out of order, and every printed value missing or garbled. It also checks ``make va``: the library builds, a missing ``openvaf`` fails with its message, and a model that does not compile fails and leaves no library. ``tests/test_model_parameters.py`` runs the generator on hand cases in ``tests/cases/model_values.csv`` and ``tests/cases/model_neuron_plate.spice``, where the static table's other points hold higher and lower figures than the corner's own, and fails it on a missing table, netlist, row or point, a garbled value, a value just past its plausible range, a netlist with no plate or two on vmem, and a membrane smaller than its plate.

Run time
--------

The model bench takes 289 s at ss_cold, 302 s at tt and 358 s at ff_hot of one ngspice thread on the extracted neuron, in the run at commit 5d2ed57, with the other benches on the other cores. The rate bench takes 117 to 138 s in the same run. The membrane bench takes 4 s a corner.
