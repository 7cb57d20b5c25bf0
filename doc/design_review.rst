Design review
=============

This table answers each finding of the design review of the plan, and each case of the second review of the plan. For every finding it gives the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet, the row says so and names the step of the plan's Order of work that will cover it, and the affected rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The model's rate rows fail at ss_cold and ff_hot when the model keeps the tt value of Cmem, because the MIM follows the capacitor corner by about 12 %.
     - blocks a requirement
     - The model takes Cmem from the header's MIM parameters for the drawn plate plus the fixed capacitance on vmem, the membrane bench's capacitance less the plate, and its delay, reset width, spike edges and leak from the tables of the same corner, each written into ``va/params/CORNER.spice`` by ``va/parameters.py`` (``doc/model.rst``).
     - ``signoff run signoff/neuron.toml`` at commit 5d2ed57: the five ``model_rate`` rows are met at every corner, from -0.44 to +3.15 %. ``tests/test_model.py``: with the plate alone as Cmem, the cap-high plate lengthens the model's 10 nA period by 1.1241, and the tt parameters against the extracted neuron at ss_cold read +12.8 % at 10 nA.
   * - 2
     - A ratio figure of Iout / Iin - 1 applied to a 10:1 mirror reads -90 % plus a tenth of the real error.
     - blocks a requirement
     - ``mirror_ref`` is 1:1 at 1 uA. The mirror bench's figure is (Iout / (N Iin) - 1) x 100, with N read from the DUT's netlist, schematic or extracted. The primitive bench ``benches/mirror_ratio.sp`` prints the same figure for the 1:1 primitives.
     - ``tests/test_char_figures.py``: a hand calculation of a 10:1 source 1 % high prints 1.0, and the engine on ideal 1:1 and 10:1 stand-ins prints +1.0 and -1.0. ``signoff run signoff/neuron.toml``: ``mirror_sigma`` 0.621 % over 40 samples on the extracted cell.
   * - 3
     - A standalone header built from the kit's lib sections cannot give ss_cold with capacitors high.
     - blocks a requirement
     - The standalone header takes the kit's tt section as its pattern and swaps in the parameter, corner and rescap files that the locked corners name. The engine's ``--process``, ``--passives``, ``--temp`` and ``--vdd`` change a named corner into any pairing of process and passives at any temperature and supply, which the crossings study uses at its 45 points.
     - ``tests/test_char_header.py``: a 22.2 um MIM reads 1.1234 pF at ss_cold and 0.8816 pF at ff_hot standalone, the same as ``signoff sim``, and a changed corner names its own files. ``tests/test_char_signoff.py``: 40 standalone samples of the extracted mirror give signoff's sigma. ``tests/test_crossings.py``: the static bench at the study's ss_high_-40c_3v0 agrees with ``signoff sim`` at ss_cold, -40 C and 3.0 V within 1 %.
   * - 4
     - A dummy tied to the wrong net shorts a diffusion it shares, and LVS drops a shorted dummy, so it cannot see a missing one.
     - likely to fail a row
     - A dummy's gate and both diffusions go on the net of the diffusion it shares: the rail in the mirror, the tail in the differential pair, and vdd or the unit's drain in the unit array. ``regsyn.checks.layout`` fails a matched strip whose end gate and its two diffusions are not on one net.
     - ``tests/test_layout_check.py`` (dummy removed at either end, dummy gate cut off the rail), ``tests/test_diffpair.py`` (every row ends on tail dummies, and the netlist ties them to the tail), and the ``dummy_removed`` and ``dummy_removed_diffpair`` faults in ``signoff/primitives.toml``. ``signoff run signoff/primitives.toml`` passes lvs on the six pairs.
   * - 5
     - Steering idle unit current to vss loses about 0.44 LSB of charge per pulse at code 15, and no DC bench sees it.
     - risk
     - A PMOS cascode per bit, its gate on vbp with a cascode diode stacked in the bias branch, and the project's binding ``pulse_charge_error`` row of at most 0.1 LSB.
     - Met in the second drawing, which steers at the units' drains (row 22). ``signoff run signoff/neuron.toml`` on the extracted synapse reads ``pulse_charge_error`` +0.037, -0.055 and +0.050 LSB at tt, ss_cold and ff_hot. The first drawing read +0.164, -0.201 and +0.191 LSB, and the synapse guide keeps its three attempts as history.
   * - 6
     - An input current present at the operating point drives vmem past vth before the one-shot can act, and spike never has an edge.
     - likely to fail a row
     - The reset is driven by spike OR the one-shot, and benches step the input on after the operating point.
     - Built in the cell ``refractory`` as reset = NOT(cout) OR one-shot, level-sensitive, with the one-shot's timer held at vss while cout is low. ``tests/test_refractory_power_up.py`` joins the comparator's and the refractory's schematics, ramps vdd from 0 V in 10 us with 1 uA into vmem from 1.7 V, and finds reset high wherever cout is low once vdd passes 2.0 V, each release 40 to 93 ns after cout rises, and the neuron still firing after vdd settles, with no latch, at all three corners. The power-up bench's ``1ua_dc`` case runs the extracted neuron with 1 uA present at the operating point at every corner. vmem starts at vth with the reset half on, and the first spike comes 0.09 to 0.11 us later (``doc/neuron.rst``, Power-up). ``make crossings`` runs the same case at 45 points (``doc/crossings.md``).
   * - 7
     - A one-stage comparator either rests half-on at ff_hot or cannot reach the rail at 5.0 V.
     - likely to fail a row
     - A two-stage comparator: a PMOS pair and an NMOS common-source stage with a 0.1 uA load, and the usable range of vth stated.
     - ``signoff run signoff/neuron.toml``: the comparator trips at vth 0.3, 0.6, 1.2 and 1.5 V at ss_cold and ff_hot (rows ``comparator_offset_vth`` and ``comparator_delay_vth``) and at 5.0 V on every corner (``comparator_delay_5v0``). ``doc/comparator.rst`` states the usable range, 0.1 to 1.6 V, from standalone runs on the extracted cell.
   * - 8
     - A sweep sized for a healthy comparator never trips on the half-W fault, so the bench errors and signoff counts no catch.
     - risk
     - The offset sweep spans vth plus and minus 150 mV.
     - ``signoff run signoff/neuron.toml`` catches ``comparator_half_w`` by ``comparator_offset_3sigma`` at -17.3 to -4.0 mV. ``tests/test_comparator_bench.py`` reads a stand-in with a 40 mV series offset of either sign within 0.5 mV, and fails one that never trips with the figure's name.
   * - 9
     - Two ``signoff sim`` calls with one output folder erase each other's tables.
     - risk
     - Each call of ``make mc`` gets its own ``--out``. The datasheet reads the run folder of every sample that the sign-off run makes, and fails, naming the folder, when one is missing.
     - ``tests/test_datasheet.py``: the datasheet generator fails, naming the folder, when one sample's run folder of the DAC bench is removed, and naming the log when a sample lacks its figure. ``make mc`` and its report generator, which read the 500-sample folders, are not built yet: step 9.
   * - 10
     - The neuron run and its faults pass 30 minutes on 2 cores when every fault rebuilds everything.
     - likely to fail CI's 60 minutes
     - Faults rebuild only the views their patch touches. The layout faults of this release rebuild with ``make layout`` alone.
     - ``.ci/run`` prints each stage's time. The neuron stage is measured again once the neuron exists.
   * - 11
     - A comparator pair sized with the nfet's Pelgrom coefficient misses the offset row about one time in six.
     - likely to fail a row
     - Each input device 128 um2.
     - ``signoff run signoff/neuron.toml``: ``comparator_offset_sigma`` 1.88 mV over 40 samples, and 1.85 mV over 200 samples of another draw (``signoff sim signoff/neuron.toml comparator --samples 200 --seed 11``), against a hand value of about 1.6 mV.
   * - 12
     - A square DAC unit of 10 um2 gives a unit sigma of 6.4 % and fails DNL.
     - likely to fail a row
     - Long narrow PMOS units of 0.75 x 13.3 um.
     - ``unit_array_m`` in ``signoff run signoff/primitives.toml``: the binding row ``unit_array_m_d0_sigma``, one unit against the ten bias units, reads 2.37 % over 40 samples (at most 3 %), and 2.32 % over 200. The unit's gm/Id at 100 nA is 5.7 (``studies/unit_gm_over_id.sp``), not the 7 that the plan assumed, so its sigma is about 2.2 %. In the synapse, ``signoff sim signoff/neuron.toml dac --samples 200 --seed 23`` reads a unit sigma of 2.1 % and a 3 sigma DNL at code 8 of -0.226 to +0.248 LSB, and all 15 DNL rows are met over 40 samples.
   * - 13
     - A one-shot fed by 0.1 uA takes 750 ns and pulls the rate slope to 0.78.
     - risk
     - The one-shot runs on 0.5 to 1 uA gated on only during the pulse. The comparator's delay is printed at every corner as the stretch row ``comparator_delay``.
     - ``signoff run signoff/neuron.toml`` prints ``comparator_delay`` at 467 to 470 ns, past the 200 ns design target, because the offset rows win the trade. ``doc/comparator.rst`` gives what sets it. The one-shot charges 41 fF from about 0.9 uA at tt, and the stretch row ``refractory_pulse`` prints 84.5 to 117.1 ns on the extracted ``refractory``. With the comparator's delay the sum passes the 350 ns budget, which the neuron's rate rows will judge in step 6.
   * - 14
     - The reset switch at minimum L leaks about 1 nA per um of width at ff and 125 C.
     - risk
     - The reset switch is drawn with L of at least 1 um.
     - ``xschem/refractory.sch``: the reset switch is 1 x 1 um, and ``tests/test_refractory.py`` holds its L to at least 1 um. ``signoff run signoff/neuron.toml``: ``leak_ratio`` reads 1.068 at ff_hot, which holds the switch's off current with vmem at 0.6 V. The leak bench at 125 C comes with the neuron.
   * - 15
     - The spike pin is pulled up only by the comparator's 0.1 uA load. With 100 fF of tile wire it rises at 1 V/us and needs 1.65 us to reach vdd/2, longer than the 1.2 us period at 1 uA, and the reset cuts it off near 1.85 V, below a valid logic high. Unloaded benches that count crossings at vdd/2 cannot see this.
     - likely to fail a row
     - Drive the spike pin from an inverter pair inside the cell, fed by the reset signal (comparator OR one-shot). State the largest load that spike may carry and place that load on spike in every neuron bench.
     - Built in the cell ``refractory``: spike comes from reset through two inverters, and its bench drives 200 fF. ``signoff run signoff/neuron.toml`` prints ``spike_rise`` at 3.60 to 3.78 ns and ``spike_fall`` at 2.53 to 2.67 ns on the extracted cell. Every neuron bench places 200 fF on spike, the spikes bench too, whose counter reads every spike at all three corners and at 5.0 V (``doc/neuron.rst``). ``studies/spike_drive.sp``, a 0.1 uA PMOS load into 100 fF at tt, reaches vdd/2 1.64 us after the NMOS stage turns off.
   * - 16
     - The PMOS bias branch of the DAC is a single 100 nA unit diode, whose mismatch scales every code alike. At code 15 that is about 0.4 LSB sigma between neurons, and the DNL and INL rows cannot see it because each sample is divided by its own LSB.
     - likely to fail a row
     - Feed the bias branch 1 uA from the 1:1 reference mirror into ten unit diodes matched with the array, which raises the static current to about 1.6 uA. The project's binding ``dac_lsb_spread`` row holds the spread of ``dac.lsb_na`` to a sigma/mean of 0.022, so that 3 sigma at code 15 stays within 1 LSB.
     - ``signoff run signoff/neuron.toml``: ``dac_lsb_spread`` reads 1.18 % over 40 samples of the extracted synapse, against the hand value of 1.07 % from that run's unit sigma of 2.3 % and the reference mirror's 0.62 %. The first drawing's 200-sample draw with seed 23 read 1.10 %. ``studies/dac_bias_spread.sh``, 40 samples at tt with 0.75 x 13.3 um units and no cascode, gives a gain error at code 15 of 2.66 % sigma with one diode and 0.83 % with ten.
   * - 17
     - With every unselected bit steered to vss, weights at 0 and pre low draw all 15 units, 1.5 uA, and the static figure reaches about 3.1 uA at ff_hot.
     - blocks a requirement
     - A low bit opens both of its paths, whose weight switches take the bit's complement, so its units carry nothing. A selected bit goes to out while pre is high and to vss while pre is low.
     - ``signoff run signoff/neuron.toml``: the stretch row ``synapse_static_current`` reads 1.0016 to 1.0059 uA over the nine points of supply and temperature at every corner, the bias branch alone. The neuron's static row comes in step 6.
   * - 18
     - A unit of W 0.5 or 0.75 um is one finger, so a 5 x 5 grid with the unit of 1 at its centre shares that unit's drain with another group, which shorts d0 to it and fails LVS, and a strip of five units cannot end on vdd at both ends.
     - blocks a requirement
     - Each unit sits alone in a row, between a dummy on vdd and a dummy on its own drain, so that no two units share a diffusion and the unit of 1 has dummy sites of its own. Every strip ends in a dummy on the net of the diffusion it shares.
     - ``signoff run signoff/primitives.toml`` passes lvs on ``unit_array_s``, ``_m`` and ``_l``. ``make check-layout`` judges every row's end dummies. ``tests/test_unit_array.py`` checks that every unit row is the same strip and that each drain is its group's net.
   * - 19
     - The area lines predate the larger comparator pair, the 5 x 5 array and the folded mirror_ref, and add up to about 6300 um2 against the 6000 um2 limit.
     - likely to fail a row
     - The lines are rebudgeted to 5500 um2, the MIM sits over the DAC's array, and each block reports its area against its line.
     - ``signoff run signoff/neuron.toml``: ``comparator.area_um2`` 1448.7 against 1600 and ``mirror_ref.area_um2`` 489.7 against 500. ``unit_array_m`` is 832.3 um2 of the DAC's 1400 (``doc/primitives.rst``), and ``synapse.area_um2`` is 2603.9 with the reference mirror, against the synapse's line of 2900 (row 25). ``cell_area`` reads 4593.1 um2 for the whole neuron, against 6000 um2 and the 5500 um2 target (``doc/neuron.rst``).
   * - 20
     - The comparator's tail, its load and the one-shot's source had no bias source, and any extra branch from vdd takes the static figure past its limit.
     - likely to fail a row
     - Every PMOS current in the neuron is a unit device on vbp, the gate of the ten bias units.
     - ``xschem/comparator.sch``: the tail is three units and the second stage load one unit of 0.75 x 13.3 um on vbp, and the comparator bench makes vbp from ten unit diodes fed 1 uA. ``tests/test_comparator.py`` checks the schematic's devices. The one-shot's source and the boost are short devices on vbp rather than units (row 24), and ``refractory_idle_current`` prints 0.027 to 0.880 nA between spikes.
   * - 21
     - The centroid check allowed one grid step, which reads as one array site, so an MSB unit swapped with a bias unit could not be caught.
     - risk
     - The check finds each group by its drain net and holds the gate-area centroids of all groups to 5 nm, one step of the drawing grid. The fault swaps the MSB unit next to the middle row with the bias unit beside it.
     - The ``centroid_broken`` fault in ``signoff/primitives.toml``, caught by ``make check-layout``: the swap moves the MSB and bias groups 298, 354 and 411 nm apart in y at sizes s, m and l. ``tests/test_layout_check.py`` holds groups 5 nm apart as a pass and 6 nm apart as a failure, in both orders.

Rows 15 and 16 are cases of the second review. Both held: the arithmetic on the plan's own figures and the two studies named above agree. Both studies use plain kit devices in place of blocks that do not exist yet.

Fourth review
-------------

The fourth review read the plan's change to steer at the units' drains and the reset path. This table answers the findings that the synapse, the cell ``refractory`` and the whole neuron cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 22
     - The first synapse steered at the cascode drain, which sits near vss between pulses and must rise to vmem when a pulse starts, so the ends of vmem's range lay 0.31 to 0.33 LSB apart at code 15 after extraction, wider than the row's window.
     - blocks a requirement
     - Each bit's units feed an output path and a dump path, each a weight switch and a phase switch in series into a cascode of its own, with the same series switches in the bias branch as a replica.
     - ``signoff run signoff/neuron.toml``: ``pulse_charge_error`` +0.037, -0.055 and +0.050 LSB at tt, ss_cold and ff_hot, with the ends of vmem's range 0.06 to 0.07 LSB apart at code 15. ``studies/synapse_sizing.rst`` compares the topology's variants on the schematic.
   * - 23
     - The output cascode's source floats while its path is open and drains into vmem for microseconds after a pulse, and the units ran at a source-drain voltage below their vdsat, so millivolts on their drains moved the current.
     - blocks a requirement
     - The binding figure is the charge of a pulse in steady operation, less the same window with pre low, and the first pulse from idle is a stretch row. Each cascode sits in an n-well of its own on its source, at L of 0.5 or 0.55 um, which keeps every unit saturated.
     - ``signoff run signoff/neuron.toml``: ``pulse_first_charge_error`` -0.248, -0.268 and -0.316 LSB, printed. ``studies/synapse_headroom_extracted.rst``: the least margin of source-drain voltage over vdsat is +0.073 V, at ss_cold. ``tests/test_synapse_benches.py``: a steady 1 nA into out reads zero error in both figures.
   * - 24
     - The one-shot's source and the boost were long unit devices on vbp switched at every spike, which kick vbp by 31 to 49 mV and cost a code-15 pulse that starts as the reset ends up to 0.46 LSB.
     - blocks a requirement
     - Each is one short PMOS on vbp with W/L set for its current: 0.42 x 1.3 um for the one-shot and 0.42 x 2.35 um for the boost. The one-shot's switch stays closed between spikes, with the timer at vdd and no current, so its drain swings once a spike. A 107 fF plate holds vbp to vdd, and the bias tracks lie where no other net's riser crosses them.
     - ``signoff run signoff/neuron.toml``: the binding project row ``vbp_kick`` reads 2.53, 1.96 and 3.09 mV at tt, ss_cold and ff_hot on the extracted cell, against 5 mV, with vbp from ten unit diodes. ``studies/refractory_kick.rst``: without the plate the extracted cell reads 5.20 mV at ff_hot. On the extracted neuron the stretch row ``kick_charge_difference``, a code-15 pulse as the reset ends against one 5 us later, reads 0.130, 0.114 and 0.123 LSB, against 0.03 to 0.05 LSB on the schematic, and ``signoff/pending`` lists it.
   * - 25
     - The new cascodes take about 700 um2 packed in one ring, and the total reaches 5800 to 6200 um2 against the 6000 um2 limit.
     - likely to fail a row
     - The synapse's line is 2900 um2 from a floor plan. Its cascodes are short, 2 x 0.55 um a unit, in nine small wells that stand in rows level with their switches.
     - ``signoff run signoff/neuron.toml``: ``synapse.area_um2`` 2603.9 and ``refractory.area_um2`` 395.9 against its line of 500. ``tests/test_synapse.py`` holds the area to the line and the largest empty rectangle between blocks to a tenth of the cell, and ``tests/test_refractory.py`` the refractory's area. ``cell_area`` reads 4593.1 um2, of which the neuron's own routing and gaps take 144.6 um2 of their 600 um2 line, and ``tests/test_neuron.py`` holds each block to its line.
   * - 26
     - Moved onto the neuron, the pulse bench also integrates the leak mirror's 1.02 to 1.03 nA, which over a 3 us window is -0.031 LSB in every case.
     - likely to fail a row
     - Every pulse figure subtracts the same window with pre held low, which removes every steady current at vmem.
     - ``signoff run signoff/neuron.toml``: ``pulse_charge_error`` on the extracted neuron reads +0.040, -0.054 and +0.053 LSB at tt, ss_cold and ff_hot with ileak at 1 nA. On the schematic the figures with ileak at 1 nA and at 0 agree within 0.00005 LSB (``doc/characterization.rst``, Pulse charge bench).
   * - 27
     - A square 1 pF plate overhangs the unit array, where the capm.11 spacing blocks met3 routes beside it.
     - risk
     - No met3 runs over the synapse's array, so the plate can sit there as a rectangle of about 18.4 x 26.8 um.
     - ``tests/test_synapse.py`` checks that the synapse has no met3 over its array. In the neuron the plate is 17.7 x 27.865 um inside the array's outline, narrower than 18.4 um to keep half of Magic's capm spacing inside the cell's left edge, and signoff's drc passes on the neuron. ``tests/test_neuron.py`` checks that the plate lies inside the array and is 1.000 pF at tt.

Fifth review
------------

The fifth review read the plan for the datasheet and step 9 against the measured figures. This table answers its findings. Where the part is not built yet, the row names the step of the plan's Order of work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 28
     - A datasheet that reads ``build/mc`` fails on every clean clone, because ``make mc`` runs outside CI and ``build/`` is never committed.
     - blocks a requirement
     - The datasheet reads only the neuron's recorded sign-off run, the LEF, the floor plan and ``signoff/pending``. It reads the committed ``doc/crossings.csv`` of ``make crossings`` and will read the committed report of ``make mc``, never their build folders. Its staleness check in ``make check`` leaves the run line out.
     - ``make check`` writes the datasheet on a clean clone in CI and compares its tables with ``doc/datasheet/neuron.md``. ``tests/test_datasheet.py`` holds the comparison to one unit of the last printed digit and passes a changed run line. A datasheet without ``doc/crossings.csv`` fails, naming the file. The report of ``make mc`` comes later in step 9.
   * - 29
     - A power-up row of one steady period fails a healthy neuron, because the reset holds vmem until the bias is up and the first period carries the comparator's delay but not the whole dead time.
     - likely to fail a row
     - The first spike is timed from the end of the ramp and held within 1.5 steady periods, and the bench prints when the reset first releases vmem.
     - The project's binding row ``powerup_first_spike`` in ``signoff/neuron.toml``, on the power-up bench. The sign-off run reads 0.851, 0.966 and 0.807 periods at tt, ss_cold and ff_hot, and the reset first lets go with vdd at 34 to 50 % of its ramp (``doc/neuron.rst``, Power-up). ``tests/test_powerup.py`` runs stand-in neurons whose first spike comes at 1.4 and 1.6 periods, one that never fires and one whose spike stays high.
   * - 30
     - With ileak at 0, ngspice's gmin and default abstol are near or above the membrane's leakage, and at 27 C the droop is too slow to see.
     - likely to fail a row
     - The leak bench sets gmin and abstol far below the figure, reads the droop at 125 C over a window that moves vmem by at least 10 mV, and takes the sum of the off currents at 27 and -40 C.
     - Not built yet: step 9, the leak bench. ``leakage_125c`` stands in ``signoff/pending``.
   * - 31
     - The kick row grows from 0.03 to 0.05 LSB on the schematic to 0.114 to 0.130 LSB after extraction, perhaps from the output cascode's floating source rather than from wiring.
     - risk
     - Probe the floating source and vbp at each pulse's start before changing the layout, and fix the cause found.
     - Not built yet: step 9. ``signoff run signoff/neuron.toml`` prints ``kick_charge_difference`` at 0.114 to 0.130 LSB, and ``signoff/pending`` lists it.
   * - 32
     - Positive feedback from the reset line starts only after the delay it should shorten, and one step held too many sign-off runs.
     - likely to fail CI's budget or a work item
     - The dead time gets a step of its own with its breakdown and one attempt, with feedback from a node that moves before the reset.
     - Not built yet: step 9. ``rate_slope_high`` reads 0.847 to 0.870 and stands in ``signoff/pending``.
