Reset path
==========

The cell ``refractory`` resets the neuron after it fires and holds the reset for the refractory period. It takes the comparator's output cout, pulls the membrane vmem to vss while the comparator is tripped and for a fixed time after it recovers, drives the spike pin, restores cout quickly after each reset, and mirrors the leak current onto vmem. It draws no current between spikes.

Design
------

The reset is level-sensitive: reset = NOT(cout) OR one-shot. An inverter makes coutb from cout, a NOR of coutb and the one-shot's output timerb makes resetb, and an inverter makes reset. While cout is low, reset is high whatever the one-shot does, so a neuron that powers up with vmem above vth resets itself rather than latching (design review, finding 6).

The one-shot is a timer node on a 41 fF MIM plate. While cout is low, an NMOS gated by coutb holds the timer at vss. When cout rises, that NMOS opens and a PMOS switch gated by coutb closes, and one short PMOS on vbp charges the timer at about 0.9 uA at tt. An inverter watches the timer, and its output timerb falls when the timer crosses the inverter's switching point, about 1.5 V at tt, which ends the reset. The source keeps charging the timer until it reaches vdd, where the source has no voltage across it and carries no current. The switch therefore stays closed between spikes, so the timer is held at vdd rather than left floating, where leakage at 125 C could pull it below the inverter's switching point and fire a false reset. Its drain swings only at cout's rise, once a spike, and its current stops when the timer reaches vdd, soon after the reset ends.

The reset switch is an NMOS of 1 x 1 um from vmem to vss. It brings 1.124 pF at ss_cold from vth + 0.5 V to within 6 mV of vss before the reset ends, at every corner (row ``reset_residue`` below). L of 1 um keeps its off current at ff_hot near 61 pA, against about 1 nA a micron of width at the minimum L (design review, finding 14).

The restore boost is one short PMOS on vbp, 0.41 uA at tt, switched onto cout by a PMOS gated by resetb, so it flows only while reset is high. It is off when the comparator trips, so it never moves the trip point, and it lifts cout with the comparator's 0.1 uA load once vmem has fallen below vth.

The spike pin is driven from reset through two inverters, the second of two fingers of 1 x 0.65 um PMOS and 0.5 x 0.65 um NMOS, into the stated maximum load of 200 fF, never from the comparator's second stage (design review, finding 15).

The leak mirror is two NMOS of 1 x 4 um, 1:1, with ileak into the diode and vmem on the output. ileak at 0 A turns the leak off.

The one-shot's source and the boost are each one short PMOS of 0.42 um width on vbp, with L set for the current, never a group of the DAC's long units, because switching a large gate area on vbp kicks it and moves the DAC's charge for a pulse that starts as the reset ends (design review, finding 24). A 107 fF MIM plate from vbp to vdd holds vbp against what kick is left, and the section on the vbp kick below gives what it buys.

Every device is a thick-oxide device drawn in regsyn, with no kit standard cell. The schematic ``xschem/refractory.sch`` is typed out by ``xschem/refractory_schematic.py`` and is the LVS reference, netlisted by ``make layout`` into ``build/netlist/refractory.spice``. Its symbol is ``xschem/refractory.sym``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vdd
     - met1
     - supply, on the PMOS logic's ring
   * - vss
     - met1
     - ground, on the NMOS logic's ring
   * - vbp
     - met2
     - PMOS bias gate from the synapse, on the track of the two sources' gates
   * - cout
     - met2
     - the comparator's output, in to the reset logic and out from the boost
   * - vmem
     - met2
     - membrane, on the reset switch's and the leak mirror's drains
   * - ileak
     - met2
     - leak current in, 1 nA nominal, on the leak mirror's diode
   * - spike
     - met2
     - spike out, the reset signal buffered, for up to 200 fF

.. list-table::
   :header-rows: 1

   * - Device
     - Size, W x L
     - Function
   * - MTS
     - PMOS 0.42 x 1.3 um on vbp
     - one-shot source, 0.92 uA at tt
   * - MTW, MTD
     - PMOS 0.42 x 0.65 um, NMOS 0.42 x 0.65 um, gates on coutb
     - timer switch, and timer discharge while cout is low
   * - CT
     - cap_mim_m3_1 4.4 x 4.4 um, 41.4 fF at tt
     - timer capacitor, top plate on the timer
   * - MI2
     - PMOS 0.84 x 0.65 um, NMOS 0.42 x 0.65 um
     - inverter that sees the timer cross
   * - MI1, MNP1, MNP2, MNN1, MNN2, MI3
     - PMOS 0.84 x 0.65 um, NMOS 0.42 x 0.65 um
     - coutb, the NOR that makes resetb, and reset
   * - MRS
     - NMOS 1 x 1 um
     - reset switch from vmem to vss
   * - MBS
     - PMOS 0.42 x 2.35 um on vbp
     - boost source, 0.41, 0.35 and 0.50 uA at tt, ss_cold and ff_hot
   * - MBW
     - PMOS 0.42 x 0.65 um, gate on resetb
     - boost switch onto cout
   * - MI4, MI5
     - PMOS 1 x 0.65 um, NMOS 0.5 x 0.65 um; two fingers of each
     - spike buffer
   * - MLA, MLB
     - NMOS 1 x 4 um each
     - 1:1 leak mirror, ileak in, vmem out
   * - CB
     - cap_mim_m3_1 11.6 x 4.4 um, 107 fF at tt
     - vbp bypass, top plate on vbp, bottom plate on vdd

The one-shot source's current is that of the second simulation in ``tests/test_refractory_bench.py``, one device with its gate on vbp from ten unit diodes at 1 uA and its drain at half the timer inverter's switching point. The boost's is the bench's ``boost_ua`` on the extracted cell.

Layout
------

``cells/refractory.py`` draws two logic blocks with the ``logic_block`` generator of ``cells/logic.py``, which the synapse's phase logic also uses. The PMOS devices stand in one row of strips in an n+ ring on vdd at the left, and the NMOS devices in one row in a p+ tap ring on vss at the right, 0.4 um clear of the n-well. Each block joins its strips in a channel of met2 tracks above them, and the tracks of each net shared by both blocks lie at one height and join straight across. The timer plate lies over the NMOS logic and the bypass plate over the PMOS logic, each bottom plate carried down to its block's ring. Each top plate comes down in met4 to a met3 pad at least 1.4 um from its capm, past Magic's capm.11 (1.34 um) and the kit's capm.2b to the bottom plate (1.2 um).

The one-shot's source and the boost's share one strip, their gates either side of a vdd region, with their drains joined to their switches' sources in the strip, so that these drains, which swing at each spike, take no riser. vbp takes the lowest track of the PMOS channel, spanning only the two sources' gates, with the vdd rail on the track above it, and ileak does the same in the NMOS channel, where the leak mirror ends its strip on the ileak region. No riser of another net crosses either bias track. Every device sits inside its block's ring, and ``make check-layout`` checks it.

The cell is 42.0 x 9.43 um, 395.9 um2 against the refractory's area line of 500 um2 (``signoff run signoff/neuron.toml``, figure ``refractory.area_um2``). Signoff's drc, lvs, pex and lef pass on it.

Results
-------

The figures come from the refractory bench on the extracted cell with RC parasitics. ``doc/characterization.rst`` describes the bench. cout is pulled low for 300 ns by a bench NMOS and otherwise held up only by a 0.1 uA bench source and the boost, with 20 fF on cout. vmem sits on the corner's Cmem, a 22.2 um MIM square, precharged to vth + 0.5 V, and spike drives 200 fF.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``reset_residue``
     - ``reset_residue_mv``, vmem 20 ns after spike falls
     - -4.66 mV
     - -3.70 mV
     - -5.85 mV
     - within 20 mV
   * - ``vbp_kick``
     - ``vbp_kick_mv``, largest excursion of vbp
     - 2.53 mV
     - 1.96 mV
     - 3.09 mV
     - at most 5 mV
   * - ``refractory_pulse``
     - ``refractory_ns``, spike held after cout rises
     - 96.2 ns
     - 117.1 ns
     - 84.5 ns
     - stretch
   * - ``spike_rise``
     - ``spike_rise_ns``, 10 to 90 % into 200 fF
     - 3.60 ns
     - 3.78 ns
     - 3.63 ns
     - stretch
   * - ``spike_fall``
     - ``spike_fall_ns``, 90 to 10 % into 200 fF
     - 2.53 ns
     - 2.60 ns
     - 2.67 ns
     - stretch
   * - ``boost_restore``
     - ``boost_restore_ns``, cout from release to vdd/2
     - 117.5 ns
     - 123.1 ns
     - 109.7 ns
     - stretch
   * - 
     - ``boost_ua``, the boost's current into cout held low
     - 0.412 uA
     - 0.345 uA
     - 0.496 uA
     - printed
   * - ``leak_ratio``
     - ``leak_ratio``, current out of vmem at 0.6 V over 1 nA of ileak
     - 1.001
     - 0.993
     - 1.068
     - stretch
   * - ``refractory_idle_current``
     - ``ivdd_idle_na``, vdd current between spikes
     - 0.033 nA
     - 0.027 nA
     - 0.880 nA
     - stretch

These come from ``signoff run signoff/neuron.toml``. The residue is negative, because the reset switch's channel charge goes partly to vmem as it turns off. At ff_hot the leak ratio reads 6.8 % high, which holds the reset switch's off current, 61 pA for 1 x 1 um at ff_hot in the plan's fourth review, and the idle current is leakage. The extraction adds 11.1 fF of wiring to the timer node and 6.6 fF to cout, the sums of their capacitors in ``build/extracted/refractory.spice``, and the devices' drain areas, which the schematic leaves out. The refractory pulse and the restore are therefore about 30 % and 45 % longer than on the schematic, whose run at tt reads 73.5 ns and 80.4 ns. The refractory pulse adds to the comparator's delay in the firing period, and the neuron's rate rows judge the sum.

The binding rows are ``reset_residue``, within 20 mV of vss at every corner, and ``vbp_kick``, at most 5 mV. The others are stretch rows.

Hand checks
~~~~~~~~~~~

``tests/test_refractory_bench.py`` compares three figures of a run at tt on the schematic with hand values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand value
     - Bench
     - Held within
   * - ``refractory_ns``, against C x V / I with C the timer plate's 41.4 fF from the kit's MIM parameters, V the timer inverter's switching point of 1.51 V and I the one-shot source's 0.92 uA from a second simulation
     - 67.8 ns
     - 73.5 ns
     - 0.75 to 1.25 of the hand value
   * - ``leak_ratio``, against 1
     - 1
     - 1.001
     - 0.05
   * - ``boost_restore_ns``, against 20 fF x vdd/2 over the bench's load and boost currents
     - 63.8 ns
     - 80.4 ns
     - 0.9 to 1.5 of the hand value

The bench is slower than the hand values, because the timer node carries the drains and gates of its devices beside the plate and cout carries the inverter's gates, the boost switch and the bench's own pull-down and load beside its 20 fF.

Power-up
~~~~~~~~

``tests/test_refractory_power_up.py`` runs ``tests/cases/refractory_power_up.spice``, the comparator's and the refractory's schematic netlists joined as in the neuron, with vdd ramped from 0 V to the corner's vdd in 10 us, 1 uA into vmem from time 0 and vmem started at 1.7 V. The run starts from initial conditions, because ngspice solves its operating point with Cmem open. Once vdd has passed 2.0 V, reset is high wherever cout is below vdd/2, reset falls 40 to 93 ns after each rise of cout, within the plan's 150 ns, and the neuron keeps firing after vdd settles, with five or six spikes in the last 10 us at every corner and no latch. Early in the ramp the comparator cannot trip yet, and the case's ideal 1 uA source drives vmem above vdd until the first reset, which a synapse's real sources could not do.

The vbp kick
~~~~~~~~~~~~

The one-shot's source and the boost move vbp when they switch, through their gate-drain overlap and their channel charge, and the extracted wiring adds the coupling of the nets that swing beside them. ``studies/refractory_kick.py`` runs the bench on the schematic and on the extracted cell, each with and without the bypass plate, and sums the extracted cell's coupling to vbp.

.. include:: ../studies/refractory_kick.rst

Without the plate the extracted cell would read 5.2 mV at ff_hot, past the row's 5 mV. In the neuron vbp also carries the gates of the DAC's 25 units and the comparator's four, about three times the bench's ten diodes, so the kick there is smaller again.

The drawing came to this in four attempts, each read by a scratch copy of this bench, not kept, on the RC extraction. Only the last drawing is kept. The first ran vbp's track between the timer's track and an empty one, high in the channel, with both sources' gates rising to it past every other track: vbp read 11 to 16 mV, and the timer alone coupled 1 fF to it. The second moved the bias nets above the rail: 4.1 to 6.1 mV. The third gave the sources a strip of their own and vbp the lowest track, but their drains then took tracks of their own beside vbp's gates: 2.6 to 4.4 mV. The fourth, this drawing, joined the drains to the switches inside the strip again with vbp kept lowest: 1.9 to 3.1 mV.
