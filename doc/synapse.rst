Synapse
=======

The synapse holds the neuron's 4-bit weight DAC. On each pulse on pre it delivers a charge of code x 100 nA x the pulse width into out, which is the membrane node vmem of the neuron. Its unit current is a tenth of the 1 uA fed into ibias, and its bias gate vbp serves every other PMOS current source of the neuron.

Design
------

The 1:1 reference mirror ``mirror_ref`` copies ibias into the bias branch, where ten PMOS units of the DAC's size carry it. Their gates are vbp. The 15 weighted units, in groups of 1, 2, 4 and 8, share vbp and copy the bias units' current.

The switches steer at the units' drains. Each bit's units drive their drain node d into two PMOS paths. The output path runs through a weight switch and a phase switch in series into an output cascode whose drain is out. The dump path runs through the same pair into a dump cascode whose drain is vss. Each cascode's gate is vbp. The output path conducts while pre is high and the bit is high, the dump path while pre is low and the bit is high, and neither while the bit is low, so weights at 0 draw nothing through the array (design review, finding 22). Both paths hold d at one voltage, so d moves by millivolts when pre toggles, and the only node that sees out is the output cascode's drain, which never leaves out.

The bias branch carries a replica of a bit's two series switches, gates on vss and always on, between the ten bias units and a cascode diode. The diode's gate and drain are vbp, so vbp is one diode gate-source voltage below the bias units' drain, and that drain sits where the bits' drains sit.

Each cascode sits in an n-well of its own, tied to its source, so it has no body effect. With L at 0.5 or 0.55 um its threshold is low, and the units keep 0.33 to 0.56 V of source-drain voltage against a vdsat of 0.25 to 0.34 V, so every unit stays saturated at every corner (design review, finding 23).

The bits' cascodes are 0.05 um longer than the diode on purpose. At tt the output cascodes see 1.8 to 2.8 V across them against the diode's 0.8 V. With all cascodes at 0.5 um their drain-induced barrier lowering holds the bits' drains below the bias units' drain, and with the reference mirror's own gain, from its output at vbp, the DAC's common gain is +0.33 to +0.53 % (``studies/synapse_sizing.rst``, variant d). The longer L raises the bits' gate-source voltage and brings the gain to +0.06 to +0.43 % on the extracted cell, which centres the ends of out's range.

Two NOR gates make the phases, phase_dump = NOR(preb, phase_out) and phase_out = NOR(pre, phase_dump), with preb from an inverter. The phase gates drive PMOS switches, which conduct while their gate is low, so at each edge of pre the path that closes does so before the other opens (make before break) and d never floats. Four thick-oxide inverters on the cell make the weights' complements wb3 to wb0 for the weight switches. Every device is a thick-oxide device drawn in regsyn, with no kit standard cell.

Each unit has its own weight switch and phase switch, joined by a link node of its own. The weight switch sits at d, so that when a path opens only the phase switch's drain and the cascode's source float. With the phase switch at d instead, the link floats with the source. That halves the first pulse's error but makes the steady error, which the row holds, 0.006 to 0.011 LSB more positive (``studies/synapse_sizing.rst``, variants e and h).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vdd
     - met1
     - supply, on the unit array's ring
   * - vss
     - met1
     - ground, on the reference mirror's ring
   * - ibias
     - met2
     - 1 uA bias current in, on the reference mirror's diode spine
   * - w3, w2, w1, w0
     - met2
     - weight bits, 0 V or vdd, on the logic's tracks
   * - pre
     - met2
     - pulse input, on the logic's pre track
   * - out
     - met3
     - charge output to vmem, on the line that joins the output cascodes' drains
   * - vbp
     - met2
     - bias gate of the PMOS units, on the reference mirror's output spine, for the comparator and the one-shot

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
   * - reference mirror, each side
     - eight fingers of 0.6 x 19.4 um, ``mirror_ref``
     - 1 uA
   * - bias units
     - ten units of 0.75 x 13.3 um
     - 100 nA each
   * - weighted units
     - 1, 2, 4 and 8 units of 0.75 x 13.3 um
     - 100 nA each
   * - weight and phase switches, bits and replica
     - 0.5 x 0.5 um, one of each a unit and a path
     - 100 nA
   * - output and dump cascodes
     - 2 x 0.55 um a unit, in fingers of 4 um (2 um for bit 0)
     - the bit's current
   * - bias cascode diode
     - 2 x 0.5 um a unit, five fingers of 4 um
     - 1 uA
   * - phase logic and weight inverters
     - pfet 0.84 x 0.65 um, nfet 0.42 x 0.65 um
     -

``xschem/synapse_schematic.py`` types out the schematic ``xschem/synapse.sch``, which is the LVS reference and is netlisted by ``make layout`` into ``build/netlist/synapse.spice``. Edit the script and run ``python3 xschem/synapse_schematic.py``, never the schematic. ``tests/test_synapse.py`` fails when the two differ.

Layout
------

``cells/synapse.py`` places the blocks and joins them. The reference mirror lies along the bottom and the unit array stands above it at the left. The switches form one block in an n-well on vdd against the array, whose well it shares. Right of the switches stand the output cascodes in one column and the dump cascodes in the next, one row a bit with bit 3 lowest, each cascode in its own ringed n-well on its source and 2 um from every other well (nwell.8). Each bit's switch pair sits level with its row, so that its two sources run straight across to the left sides of their cascodes' rings in met2. The replica's pairs fill the gaps between the bits' pairs. The PMOS and NMOS logic stand side by side above the switches with their tracks joined straight across, and the bias diode stands top right, above the dump column.

The array's gate and drain spines run down out of it in met2 and cross right in met3 over the mirror, each to its own line. The d lines rise right of the switches, the two vbp lines over the cascode columns' gate pads, and the gate lines over the switches' left pads up to the logic's tracks. The output cascodes' drains join on the met3 line that carries out, and the dump cascodes' drains on a met3 line down to the mirror's vss ring. No met3 runs over the array, because the membrane capacitor's met3 plate will sit there (finding 27), and ``tests/test_synapse.py`` checks it. In the RC extraction of ``signoff extract`` the d nets carry 19 to 47 fF of wiring, most of it the array's own spines and the run under the mirror, and the output cascodes' sources 6 to 15 fF.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - reference mirror ``mirror_ref``
     - 44.20 x 11.08
     - 489.7
   * - unit array ``unit_array_m``
     - 18.70 x 44.51
     - 832.3
   * - switches
     - 9.99 x 31.74
     - 316.9
   * - output and dump cascodes of bits 3, 2, 1 and 0, each
     - 6.03 x 6.94, 4.35 x 6.94, 3.51 x 6.94, 3.51 x 4.94
     - 41.8, 30.2, 24.4, 17.3
   * - bias diode
     - 6.62 x 6.94
     - 45.9
   * - PMOS logic, NMOS logic
     - 8.07 x 12.96, 7.78 x 12.62
     - 104.5, 98.1

The cell is 44.745 x 58.195 um, 2603.9 um2 with the reference mirror, within the plan's line of 2900 um2. The largest empty rectangle between blocks is a tenth of the cell or less, which ``tests/test_synapse.py`` checks. Signoff's drc, lvs, pex and lef pass on the cell in ``signoff run signoff/neuron.toml``.

Results
-------

All figures come from ``signoff run signoff/neuron.toml`` on the cell extracted with RC parasitics, unless a line names another run. ``doc/characterization.rst`` describes the dac, pulse and synapse_static benches. The dac and pulse rows below were measured while those benches ran on the synapse. They now run on the whole neuron, and on the schematics the two agree within 0.0005 nA and 0.0001 LSB in the DAC's figures and within 0.0011 LSB in the pulse's (Characterization engine, sections Weight DAC bench and Pulse charge bench).

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
   * - every ``dac_dnl_c01`` to ``dac_dnl_c15``, 40 samples at tt
     - worst -0.271 to +0.275 LSB, at code 8
     - within 0.5 LSB
   * - every ``dac_inl_c01`` to ``dac_inl_c14``, 40 samples at tt
     - worst -0.141 LSB at code 5, +0.141 LSB at code 10
     - within 1 LSB
   * - ``dac_dnl_nominal``, tt, ss_cold, ff_hot
     - 0.0015, 0.0025, 0.0010 LSB
     - at most 0.5 LSB
   * - ``dac_inl_nominal``, tt, ss_cold, ff_hot
     - 0.0013, 0.0021, 0.0009 LSB
     - at most 1 LSB
   * - ``dac.lsb_na`` without mismatch, tt, ss_cold, ff_hot
     - 100.28, 100.06, 100.43 nA
     -
   * - ``dac_lsb_spread``, 40 samples at tt
     - 1.18 %
     - at most 2.2 %, design target 1.5 %
   * - ``pulse_charge_error``, tt, ss_cold, ff_hot
     - +0.037, -0.055, +0.050 LSB
     - within 0.1 LSB
   * - ``pulse_first_charge_error``, stretch, tt, ss_cold, ff_hot
     - -0.248, -0.268, -0.316 LSB
     -
   * - ``synapse_static_current``, stretch, 27 points
     - 1.0016 to 1.0059 uA
     -

DNL and INL by code
~~~~~~~~~~~~~~~~~~~

The table gives the mean and 3 sigma of each code over the 40 samples at tt. Every odd code's step is the unit of 1 alone, so those steps read alike.

.. list-table::
   :header-rows: 1

   * - Code
     - DNL mean
     - DNL 3 sigma
     - INL mean
     - INL 3 sigma
   * - 1
     - +0.002
     - 0.069
     - +0.002
     - 0.069
   * - 2
     - +0.002
     - 0.104
     - +0.004
     - 0.073
   * - 3
     - +0.002
     - 0.069
     - +0.006
     - 0.096
   * - 4
     - -0.013
     - 0.175
     - -0.007
     - 0.124
   * - 5
     - +0.002
     - 0.069
     - -0.005
     - 0.135
   * - 6
     - +0.002
     - 0.104
     - -0.003
     - 0.128
   * - 7
     - +0.002
     - 0.069
     - -0.001
     - 0.136
   * - 8
     - +0.002
     - 0.273
     - +0.001
     - 0.136
   * - 9
     - +0.002
     - 0.069
     - +0.003
     - 0.128
   * - 10
     - +0.002
     - 0.104
     - +0.005
     - 0.135
   * - 11
     - +0.002
     - 0.069
     - +0.007
     - 0.124
   * - 12
     - -0.013
     - 0.175
     - -0.006
     - 0.096
   * - 13
     - +0.002
     - 0.069
     - -0.004
     - 0.073
   * - 14
     - +0.002
     - 0.104
     - -0.002
     - 0.069
   * - 15
     - +0.002
     - 0.069
     -
     -

The unit of 1 reads 3 sigma of 0.069 LSB in this run, a unit sigma of 2.3 %. With the endpoint fit, the DNL at code 8 has a sigma of 3.86 unit sigmas, which gives 3 sigma = 3 x 3.86 x 2.3 % = 0.27 LSB, as the run reads. The LSB spread adds the mean of 15 units, the mean of the ten bias units and the reference mirror, sqrt(2.3^2 / 15 + 2.3^2 / 10 + 0.62^2) = 1.07 %, against the 1.18 % that the 40 samples read.

Headroom
~~~~~~~~

``studies/synapse_headroom.py`` reads each unit group's source-drain voltage and vdsat from an operating point at code 15 with pre high. On the extracted cell the least margin is +0.073 V, bit 3 at ss_cold with out at 1.1 V, and every unit is saturated at every corner. Run it after ``make extract`` with ``python3 studies/synapse_headroom.py --dut build/extracted/synapse.spice --table FILE``.

.. include:: ../studies/synapse_headroom_extracted.rst

The schematic's table is ``studies/synapse_headroom.rst``. There the least margin is +0.092 V, and the extracted cell's bits 1 to 3 have about 20 mV less source-drain voltage. The script reads one unit of each group, whose units share their drain net and their size.

Pulse charge
~~~~~~~~~~~~

The pulse error is the charge of one 1 us pulse on pre in steady operation, less the same window with pre low, against code x 100 nA x 1 us, in LSB. The project's row ``pulse_charge_error`` holds it within 0.1 LSB, and the synapse meets it at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - out at 0.1 V, codes 1, 8, 15
     - out at 1.1 V, codes 1, 8, 15
   * - tt
     - +0.009, +0.029, +0.037
     - +0.004, -0.000, -0.024
   * - ss_cold
     - +0.006, +0.015, +0.017
     - +0.001, -0.021, -0.055
   * - ff_hot
     - +0.027, +0.050, +0.050
     - +0.020, +0.020, -0.008

The ends of out's range lie 0.06 to 0.07 LSB apart at code 15, and the common gain centres them. The output cascodes' drain-induced barrier lowering lowers d as out falls, which gives the units more source-drain voltage at 0.1 V than at 1.1 V.

The first pulse from idle reads -0.20 to -0.32 LSB at code 15, printed by the stretch row ``pulse_first_charge_error``. While a path is open its cascode's source drains into out or vss, and when the path closes the units refill it. In steady operation the output cascode's source drains between pulses as much as it borrows at the next rising edge, so that charge reaches out within the period. From idle the source starts drained for longer, and part of the charge it borrows arrives after the window ends at 3.5 us (design review, finding 23).

Sizing study
~~~~~~~~~~~~

``studies/synapse_sizing.py`` runs the pulse bench with out at 0.1, 0.6 and 1.1 V and the dac bench on the synapse's schematic at the three corners, for the drawn sizes and for variants of them. The project's dac and pulse benches run on the neuron, so the study keeps synapse-level copies of them, ``studies/synapse_dac_bench.spice`` and ``studies/synapse_pulse_bench.spice``, the benches that made the table below. Run it after ``make layout`` with ``python3 studies/synapse_sizing.py``.

.. include:: ../studies/synapse_sizing.rst

Cascodes of the first drawing's size with their bodies on vdd (variant a) give a common gain of +0.7 to +1.3 % and errors up to +0.219 LSB. Each cascode in a well of its own (b) halves that, and wider and shorter cascodes (c, d) lower it further. The drawn sizes (e) centre the gain. Longer bit cascodes still (f) overshoot to -0.067 LSB at ss_cold. One shared well on the bias diode's source (i) reads +0.287 LSB at ff_hot, so each cascode keeps a well of its own. Dump cascodes with their bodies on vdd (j) would share the switches' well and save four wells, but the worst error rises to +0.078 LSB, against +0.040 LSB for the drawn sizes on the schematic.

History of the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first synapse steered with NMOS switches at each bit's cascode drain, which sat near vss between pulses and had to rise to out when a pulse started, and its units ran at 0.18 to 0.26 V source-drain against a vdsat of 0.28 to 0.37 V. It missed ``pulse_charge_error`` after extraction, with +0.164, -0.201 and +0.191 LSB at tt, ss_cold and ff_hot, and its two ends lay 0.31 to 0.33 LSB apart at code 15, wider than the row's 0.2 LSB window. Three attempts within that topology, in ``studies/pulse_charge_attempts.py`` at commit 01c89bd, ran on its schematic at the three corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result on the first drawing's schematic
   * - 1. Resize every cascode, from 2 x 1 um to 5.33 x 8 um a unit current, seven sizes
     - The gain stays at +0.6 to +1.3 %, and the larger drains lose more charge at 1.1 V. The spread at code 15 grows from 0.16 to between 0.23 and 2.0 LSB.
   * - 2. Widen the bias cascode diode from 10 um to 11, 12, 13 and 14 um
     - The gain moves by up to 0.5 %, in opposite senses at ss_cold and ff_hot, and the spread stays at 0.16 to 0.17 LSB.
   * - 3. Stack the cascode diode below the bias units, which puts every unit at its diode's drain voltage
     - The gain at tt falls to -0.1 to -0.3 %, but at ss_cold the stack leaves the reference mirror's output in triode and the LSB falls to 82 to 95 nA.

The present topology follows from that analysis: the units are kept saturated, and no node that out's voltage reaches swings on every pulse.

Static current
~~~~~~~~~~~~~~

With the weights at 0 and pre low the synapse draws only its bias branch from vdd. The stretch row ``synapse_static_current`` reads 1.0016 to 1.0059 uA over the static row's nine points of supply and temperature at each corner. That is half of the neuron's static limit of 2 uA.

The MSB fault
-------------

The fault ``msb_unit_removed`` in ``signoff/neuron.toml`` cuts the drain link of the MSB unit just above the unit of 1, so that unit's drain floats, and moves that unit, MU3_7, to an open drain net in the schematic. ``make synapse-views`` rebuilds the synapse alone. ``dac_dnl_c08`` then reads -1.277 to -0.716 LSB, outside its 0.5 LSB limit, so the fault is caught.
