Synapse
=======

The synapse holds the neuron's 4-bit weight DAC. On each pulse on pre it delivers a charge of code x 100 nA x the pulse width into out, which is the membrane node vmem of the neuron. Its unit current is a tenth of the 1 uA fed into ibias, and its bias gate vbp serves every other PMOS current source of the neuron.

Design
------

The 1:1 reference mirror ``mirror_ref`` copies ibias into the bias branch, where ten PMOS units of the DAC's size carry it. Their gates are vbp. A PMOS cascode diode sits between the bias units' drains, the node bias, and vbp, so that vbp is one cascode gate-source voltage below bias. The 15 weighted units, in groups of 1, 2, 4 and 8, share vbp, and each group has a PMOS cascode whose gate is vbp too. The bias cascode and the bit cascodes run at one current density, so each group's drain sits at the bias units' drain, and the groups copy the bias units' current (design review, finding 5).

Each bit has four NMOS switches. A and WO in series take the bit's cascode drain c to out, and B and WV in series take it to vss. WO and WV are on while the bit's weight is high. A is on while pre is high and B while pre is low. So a selected bit's current goes to out during a pulse and to vss between pulses, and its source never leaves saturation. With a bit's weight low, both paths are open and its units carry no current, so weights at 0 draw nothing from vdd beyond the bias branch (design review, finding 17).

Two NOR gates make the phases, a = NOR(preb, b) and b = NOR(pre, a), with preb from an inverter. A and B are then never on together. All switches and gates are thick-oxide devices drawn in regsyn, with no kit standard cell.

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
     - met1
     - weight bits, 0 V or vdd, on the pads left of the switches
   * - pre
     - met2
     - pulse input, on the logic's pre track
   * - out
     - met1
     - charge output to vmem, on the switches' out line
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
   * - bias cascode diode
     - ten fingers of 1 x 1.5 um
     - 1 uA
   * - bit cascodes
     - 1, 2, 4 and 8 fingers of 1 x 1.5 um
     - 100 nA a finger
   * - switches A, WO, B and WV
     - 0.42 x 0.6 um
     - the bit's current
   * - phase logic
     - pfet 0.84 x 0.65 um, nfet 0.42 x 0.65 um
     -

The schematic ``xschem/synapse.sch`` is the LVS reference, netlisted by ``make layout`` into ``build/netlist/synapse.spice``.

Layout
------

``cells/synapse.py`` places six blocks and joins them. The reference mirror lies along the bottom. The unit array ``unit_array_m`` stands above it at the left. The cascodes sit right of the array, one strip a cascode with the bias cascode lowest, and the switches right of them, one strip a bit, each level with its cascode. The p and n logic rows sit above the cascodes and the switches, and their met2 tracks run straight across both rows.

The array's drain and gate spines run down out of the array in met2 and cross to the cascodes in met3 over the mirror. No met3 runs over the array, because the membrane capacitor's met3 plate will sit there (``tests/test_synapse.py`` checks it). The cascode drains reach the switches in straight met2 links, and a and b rise to the logic's tracks in met3.

The cell is 48.39 x 55.99 um, 2709.1 um2, with the reference mirror's 489.7 um2. Without the mirror's strip along the bottom, 48.39 x 11.48 um, the DAC takes 2153.6 um2 against its area line of 1400 um2, so it misses the line by 754 um2. The unit array alone is 832.3 um2. The corner above the logic, 29.7 x 20.8 um, is empty. Signoff's drc, lvs, pex and lef pass on the cell in ``signoff run signoff/neuron.toml``.

Results
-------

All figures come from ``signoff run signoff/neuron.toml`` on the cell extracted with RC parasitics, unless a line names another run. ``doc/characterization.rst`` describes the dac, pulse and synapse_static benches.

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
   * - every ``dac_dnl_c01`` to ``dac_dnl_c15``, 40 samples at tt
     - worst -0.212 to +0.272 LSB, at code 8
     - within 0.5 LSB
   * - every ``dac_inl_c01`` to ``dac_inl_c14``, 40 samples at tt
     - worst -0.136 LSB at code 7, +0.136 LSB at code 8
     - within 1 LSB
   * - ``dac_dnl_nominal``, tt, ss_cold, ff_hot
     - 0.0005, 0.0006, 0.0022 LSB
     - at most 0.5 LSB
   * - ``dac_inl_nominal``, tt, ss_cold, ff_hot
     - 0.0002, 0.0003, 0.0013 LSB
     - at most 1 LSB
   * - ``dac_lsb_spread``, 40 samples at tt
     - 1.17 %
     - at most 2.2 %, design target 1.5 %
   * - ``pulse_charge_error``, tt, ss_cold, ff_hot
     - +0.164, -0.201, +0.191 LSB
     - within 0.1 LSB, not met
   * - ``synapse_static_current``, stretch, 27 points
     - 1.0015 to 1.0054 uA
     -

Without mismatch, ``python -m regsyn.char dac --corner CORNER`` on the schematic reads a largest DNL of about 0.039 LSB at ss_cold and 0.035 LSB at ff_hot, at code 8, where the extracted cell reads 0.0006 and 0.0022 LSB. The schematic draws each group as one device with a finger for each unit, and the extracted cell has every unit as a device of its own. Judge linearity at the corners on the extracted cell.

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
     - -0.007
     - 0.041
     - -0.007
     - 0.041
   * - 2
     - +0.003
     - 0.082
     - -0.004
     - 0.065
   * - 3
     - -0.007
     - 0.041
     - -0.011
     - 0.070
   * - 4
     - +0.007
     - 0.115
     - -0.004
     - 0.095
   * - 5
     - -0.007
     - 0.041
     - -0.011
     - 0.103
   * - 6
     - +0.003
     - 0.082
     - -0.008
     - 0.118
   * - 7
     - -0.007
     - 0.041
     - -0.015
     - 0.121
   * - 8
     - +0.030
     - 0.242
     - +0.015
     - 0.121
   * - 9
     - -0.007
     - 0.041
     - +0.008
     - 0.118
   * - 10
     - +0.003
     - 0.082
     - +0.011
     - 0.103
   * - 11
     - -0.007
     - 0.041
     - +0.004
     - 0.095
   * - 12
     - +0.007
     - 0.115
     - +0.011
     - 0.070
   * - 13
     - -0.007
     - 0.041
     - +0.004
     - 0.065
   * - 14
     - +0.003
     - 0.082
     - +0.007
     - 0.041
   * - 15
     - -0.007
     - 0.041
     -
     -

Another draw of 200 samples, ``signoff sim signoff/neuron.toml dac --samples 200 --seed 23``, gives a DNL at code 8 of -0.226 to +0.248 LSB, an INL at codes 7 and 8 within 0.124 LSB, and an LSB spread of 1.10 %. In that draw the unit of 1 reads 3 sigma of 0.061 LSB, a unit sigma of 2.1 %. With the endpoint fit, the DNL at code 8 has a sigma of 3.86 unit sigmas, which gives 3 sigma = 3 x 3.86 x 2.1 % = 0.24 LSB, as the draw reads. The LSB spread adds the mean of 15 units, the mean of the ten bias units and the reference mirror, sqrt(2.1^2 / 15 + 2.1^2 / 10 + 0.70^2) = 1.10 %, again as the draw reads. The 40-sample run happens to hold a unit of 1 of 1.4 % sigma.

Pulse charge
~~~~~~~~~~~~

The pulse error is the charge of one 1 us pulse on pre against code x 100 nA x 1 us, in LSB. The project's row ``pulse_charge_error`` holds it within 0.1 LSB, and the synapse misses it. It stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Corner
     - out at 0.1 V, codes 1, 8, 15
     - out at 1.1 V, codes 1, 8, 15
   * - tt
     - +0.011, +0.092, +0.164
     - -0.032, -0.040, -0.151
   * - ss_cold
     - +0.008, +0.072, +0.128
     - -0.037, -0.067, -0.201
   * - ff_hot
     - +0.013, +0.111, +0.191
     - -0.033, -0.019, -0.121

Two effects set the error, and they pull the ends of the range apart.

- The units run at a source-drain voltage of only 0.23 V at tt, the difference between their own gate voltage and the cascodes', so they sit at the edge of saturation. There a few mV between the bias units' drains and the bits' drains moves the current. The bit cascodes see 2.5 V across them against the bias cascode diode's 1.1 V, so their gate-source voltage is about 4 mV lower, and the units deliver 0.7 % more than the bias units. The reference mirror adds 0.26 %, because its output sits at vbp, 2.0 V, against its diode's 1.1 V. On the schematic at tt, ``python -m regsyn.char dac --param vout=V`` reads an LSB of 100.97 nA with out at 0.6 V, 101.16 nA at 0.1 V and 100.76 nA at 1.1 V. At code 15 that is +0.17 and +0.11 LSB at the two ends.
- Each bit's drain c sits near vss between pulses and must rise to out when the pulse starts. That charge comes out of the pulse. In the schematic it is about 11 fC at code 15 with out at 1.1 V, and the extracted wiring adds 3.4 to 4.5 fF on each c net, about 15 fC more.

The two ends of the range then lie 0.31 to 0.33 LSB apart at code 15 after extraction, and 0.16 to 0.17 LSB in the schematic, while the row's window is 0.2 LSB wide. A change of gain alone moves both ends together and cannot close that.

``studies/pulse_charge_attempts.py`` runs three attempts on the schematic, each at tt, ss_cold and ff_hot. Run it after ``make layout`` with ``python3 studies/pulse_charge_attempts.py``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result on the schematic
   * - 1. Resize every cascode, from 2 x 1 um to 5.33 x 8 um a unit current, seven sizes
     - The gain stays at +0.6 to +1.3 %, and the larger drains lose more charge at 1.1 V. The spread at code 15 grows from 0.16 to between 0.23 and 2.0 LSB.
   * - 2. Widen the bias cascode diode from 10 um to 11, 12, 13 and 14 um
     - The gain moves by up to 0.5 %, in opposite senses at ss_cold and ff_hot, and the spread stays at 0.16 to 0.17 LSB.
   * - 3. Stack the cascode diode below the bias units, which puts every unit at its diode's drain voltage
     - The gain at tt falls to -0.1 to -0.3 %, but at ss_cold, 3.0 V and -40 C, the stack leaves the reference mirror's output in triode and the LSB falls to 82 to 95 nA. With the gain no longer offsetting it, the error at 1.1 V and code 15 reads -0.15 to -0.87 LSB at tt.

The best figure is the drawn design's, -0.201 LSB at ss_cold after extraction. Closing the row needs both a unit that stays saturated, so that out's voltage does not reach the current, and a c node that does not swing from vss, for example a dump path held near vmem. Neither is in this cell.

Static current
~~~~~~~~~~~~~~

With the weights at 0 and pre low the synapse draws only its bias branch from vdd. The stretch row ``synapse_static_current`` reads 1.0015 to 1.0054 uA over the static row's nine points of supply and temperature at each corner. That is half of the neuron's static limit of 2 uA.

The MSB fault
-------------

The fault ``msb_unit_removed`` in ``signoff/neuron.toml`` cuts the drain link of the MSB unit just above the unit of 1, so that unit's drain floats, and moves that unit to an open drain net in the schematic. ``make synapse-views`` rebuilds the synapse alone. ``dac_dnl_c08`` then reads -1.146 to -0.657 LSB, outside its 0.5 LSB limit, so the fault is caught.
