Threshold comparator
====================

The comparator fires the neuron. It compares the membrane voltage vmem with the threshold vth, and its output out falls when vmem rises through vth. That falling edge is the comparator's strong edge, driven by an NMOS stage. The rising edge comes only from a 0.1 uA load after the neuron has reset vmem, so the neuron acts on the falling edge alone.

Design
------

A PMOS pair takes vmem and vth, with its 0.3 uA tail from three PMOS units of the DAC's size on the bias gate vbp. An NMOS mirror loads the pair, with its diode on the vmem side, so that the node x on the vth side rises when vmem passes vth. x drives an NMOS common-source stage, whose load is one more unit on vbp, 0.1 uA. The comparator draws no bias current of its own: vbp comes from the synapse's ten bias units, so the tail and the load track the DAC's unit current (design review, finding 20).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vdd
     - met1
     - supply, on the rings of the pair and the sources
   * - vss
     - met1
     - ground, on the rings of the load mirror and the second stage
   * - vbp
     - met2
     - gate of the PMOS units, from the synapse's bias units at 100 nA a unit
   * - vmem
     - met1
     - membrane input, on the gate of the pair's A device
   * - vth
     - met1
     - threshold input, on the gate of the pair's B device
   * - out
     - met3
     - output, falls when vmem rises through vth

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
   * - input pair, each device
     - eight fingers of 4 x 4 um, 128 um2
     - 0.15 uA
   * - mirror load, each side
     - four fingers of 1 x 16 um, 64 um2
     - 0.15 uA
   * - second stage
     - 1 x 4 um
     - 0.1 uA when on
   * - tail
     - three units of 0.75 x 13.3 um on vbp
     - 0.3 uA
   * - second stage load
     - one unit of 0.75 x 13.3 um on vbp
     - 0.1 uA

Each input device is 128 um2, because the pfet's coefficient of 12 mV um gives the pair an offset sigma of sqrt(2) x 12 / sqrt(128) = 1.5 mV (design review, finding 11). The load's long fingers keep it in moderate inversion, where its gm/Id is about half the pair's, so its own mismatch adds about 0.7 mV at the input. The hand value of the offset sigma is thus about 1.6 mV.

The schematic ``xschem/comparator.sch`` is the LVS reference, netlisted by ``make layout`` into ``build/netlist/comparator.spice``. Its symbol is ``xschem/comparator.sym``.

Layout
------

``cells/comparator.py`` places four blocks from the library's primitives and joins them in met3, which none of them uses, through via2 stacks on their met2 buses.

.. list-table::
   :header-rows: 1

   * - Block
     - Primitive
     - Place
   * - input pair
     - ``diffpair`` of 4 x 4 um fingers, PMOS
     - top left
   * - mirror load
     - ``mirror`` of 1 x 16 um fingers, NMOS, folded into four rows
     - bottom left
   * - second stage
     - ``mos`` of 1 x 4 um in a ring drawn close around it
     - bottom, right of the load
   * - tail and second stage load
     - ``unit_column``, the unit array's rows, with four units on vbp
     - right

The cell is 64.73 x 22.38 um, 1448.7 um2 against the comparator's area line of 1600 um2. The corner above the sources is empty, about 18.7 x 10.9 um, for the neuron to use. Signoff's drc, lvs, pex and lef pass on it in ``signoff run signoff/neuron.toml``.

Results
-------

All figures come from the comparator bench on the extracted cell with RC parasitics, at vth 1.2 V and 20 fF on out unless a row says otherwise. ``doc/characterization.rst`` describes the bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
     - Run
   * - ``comparator_offset_sigma``, 40 samples at tt
     - 1.88 mV
     - at most 3 mV, design target 2 mV
     - ``signoff run signoff/neuron.toml``
   * - ``comparator_offset_3sigma``, 40 samples at tt
     - -5.97 to +5.30 mV
     - within 9 mV
     - ``signoff run signoff/neuron.toml``
   * - ``comparator_offset_nominal``, tt, ss_cold, ff_hot
     - -0.05, -0.04, -0.14 mV
     - within 9 mV
     - ``signoff run signoff/neuron.toml``
   * - offset sigma over 200 samples of another draw, seed 11
     - 1.85 mV, 3 sigma -5.68 to +5.45 mV
     - 
     - ``signoff sim signoff/neuron.toml comparator --samples 200 --seed 11``

.. list-table::
   :header-rows: 1

   * - Corner
     - vth
     - Offset without mismatch
     - Delay
     - Restore
   * - tt
     - 1.2 V
     - -0.05 mV
     - 467 ns
     - 506 ns
   * - ss_cold
     - 0.3, 0.6, 1.2, 1.5 V
     - -0.04 mV at each
     - 463, 463, 467, 478 ns
     - 455, 455, 453, 454 ns
   * - ff_hot
     - 0.3, 0.6, 1.2, 1.5 V
     - -0.14 mV at each
     - 471, 468, 470, 472 ns
     - 564, 567, 568, 567 ns
   * - tt, ss_cold, ff_hot at 5.0 V
     - 1.2 V
     - -0.06, -0.04, -0.14 mV
     - 467, 463, 471 ns
     -

These come from the rows ``comparator_delay``, ``comparator_restore``, ``comparator_offset_vth``, ``comparator_delay_vth``, ``comparator_restore_vth``, ``comparator_delay_5v0`` and ``comparator_offset_5v0`` of ``signoff run signoff/neuron.toml``, all stretch rows.

Input range
~~~~~~~~~~~

Use a vth from 0.1 V to 1.6 V. The top of that range is set at ss_cold, 3.0 V and -40 C, where the PMOS pair and its tail source run out of headroom: the delay rises to 514 ns at vth 1.6 V, 634 ns at 1.7 V and 991 ns at 1.8 V, and at 1.9 V the comparator no longer trips within the bench. At tt it still trips at 2.2 V, 779 ns late, and at ff_hot at 2.2 V, 480 ns late. The offset without mismatch stays within 0.15 mV wherever it trips. The bench cannot judge a vth of 0 V, because vmem rests at 0 V before its ramp, so 0.1 V is the lowest that was run.

.. list-table::
   :header-rows: 1

   * - Corner
     - vth 0.1 V
     - vth 1.6 V
     - vth 1.8 V
     - vth 2.2 V
   * - tt
     - 471 ns
     - 471 ns
     - 474 ns
     - 779 ns
   * - ss_cold
     - 469 ns
     - 514 ns
     - 991 ns
     - does not trip
   * - ff_hot
     - 472 ns
     - 473 ns
     - 475 ns
     - 480 ns

These delays come from ``python -m regsyn.char comparator --extracted --corner CORNER --param vth=VTH`` on ``build/extracted/comparator.spice`` from ``signoff extract signoff/neuron.toml comparator``.

Delay
~~~~~

The delay is about 470 ns at every corner, against the plan's design target of 200 ns, which ``comparator_delay`` prints as a stretch row. The offset rows win that trade (design review, finding 13). Two things set it. First, the pair's 0.15 uA a side must charge x and the load's diode node, which carries the gates of 128 um2 of long NMOS. Smaller loads would be faster, but their mismatch alone would take the offset sigma past 3 mV. Second, the extracted wiring adds about 150 ns: the schematic gives 315 ns at tt. The pair's channel runs its outp, outn and tail buses side by side over 43 um, which couples x to the diode node by 12 fF and to the tail by 7 fF. The restore time, 450 to 570 ns, is the 0.1 uA load lifting out, and the neuron's reset covers it.

The half-W fault
----------------

The fault ``comparator_half_w`` in ``signoff/neuron.toml`` halves the width of the diffusion under each of the vmem device's eight fingers, and the schematic's W with it, and rebuilds the comparator alone with ``make comparator-views``. The offset moves to about -10.6 mV, and ``comparator_offset_3sigma`` reads -17.3 to -4.0 mV, outside its 9 mV limit, so the fault is caught. The sweep spans 150 mV either side of vth, so a faulted comparator still trips and the bench still gives a figure (design review, finding 8).
