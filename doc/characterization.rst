Characterization engine
=======================

The engine, ``regsyn.char``, runs the project's xschem testbenches under ngspice and turns what they print into figures. You use it standalone while you design, and signoff uses it as a bench command during sign-off. Both modes render the same netlisted bench, so a figure means the same thing in both.

Benches
-------

A bench is an xschem schematic ``benches/NAME.sch`` with its figure code in ``benches/NAME.py``. The bench places a generic DUT symbol of ``type=primitive``, such as ``benches/dut_mirror.sym``, whose format writes one ``${PIN|net|pin}`` token per port through ``@#pin:net_name`` (Generic DUT symbol for corner testbenches, the xschem chat thread). Sources and code blocks use these conditions.

.. list-table::
   :header-rows: 1

   * - Token
     - Replaced by
   * - ``${VOLTAGE:name}``
     - a value from the figure code's ``voltages(vdd, **parameters)``: a voltage, ``vdd`` among them, or a source's current, such as the leak that the dac and pulse benches feed
   * - ``${CORNER}``
     - the corner's name
   * - ``${TEMPERATURE}``
     - the corner's temperature in C
   * - ``${DUT_PATH}``
     - the DUT netlist, schematic or extracted
   * - ``${ROOT}``
     - the project's root, the folder the engine runs in, for files that a deck loads such as the d_cosim libraries
   * - ``${PIN|net|pin}``
     - the net, placed in the order of the DUT's ``.subckt`` line

The control code prints each raw value as ``name = value``. The figure code names the raw values it needs in ``RAW`` and computes the figures from them in ``figures()``. A bench that loads shared libraries, d_cosim models from ``make verilog`` or the OSDI model from ``make va``, names them in ``LIBRARIES``, and the engine fails before it runs ngspice when one is not built, naming the target that builds it.

A bench that places a subcircuit of its own beside the DUT through the same DUT symbol, such as the neuron model's wrapper, names its file in ``SUBCIRCUITS``. The engine checks each such file as it checks the DUT, and orders a DUT line's pins by the ``.subckt`` line of whichever file defines the subcircuit that the line names. A subcircuit that two of the files define fails, because ngspice would take one of the two without a word, and so does a missing file.

``make benches`` netlists every bench once with ``xschem -n -s -r -x -q``, with ``$HOME/.xschem`` created first and ``--tcl 'set undo_type memory'``. ``make all`` does this too. A bench is netlisted as a top level, and the engine fails when xschem wraps it in its ``.subckt``, because such a deck simulates nothing.

A DUT drawn in xschem is netlisted as a subcircuit for LVS by ``xschem_netlist(schematic, folder, subcircuit=True)`` in ``regsyn.char.netlist``, with ``--tcl 'set undo_type memory; set lvs_netlist 1'`` and ``--command 'xschem set format lvs_format'``, and the engine fails when the ``.subckt`` wrapper is missing. Give every setting in one ``--tcl``, because xschem keeps only the last ``--tcl`` of a command line. A bench netlisted with ``--tcl 'set lvs_netlist 1' --tcl 'set undo_type memory'`` loses the first setting without a word, and a DUT netlisted that way comes out with its ``.subckt`` line commented out.

Rendering a bench
-----------------

For each run the engine takes the netlisted bench and the DUT netlist through these steps.

1. It checks the bench and the DUT as the table under Netlist checks says, and fails naming the file and the line.
2. It replaces the conditions, and fails on a condition it has no value for.
3. It rewrites each DUT line in the pin order of the DUT's ``.subckt`` line, continuation lines and bus bits included. A DUT pin that the bench does not name, or a bench pin that the DUT lacks, fails with the pin's name.
4. It fails on any ``${`` that is left.
5. It puts the model header after the title line, runs ngspice in batch mode with one thread in a run folder of its own, and fails when ngspice's operating point did not converge, when ngspice exits non-zero, or when it prints an error. A d_cosim library that does not load, a count of ports that differs from the library's, and two d_cosim instances at the same irreversible place count as errors too. ngspice only warns of the first two and goes on to the end with the digital part doing nothing, and it crashes on the third.
6. It reads the raw values. A value that is missing, printed as something other than a finite number, or printed twice with two values fails.

Operating point
---------------

When Newton's iterations find no operating point, ngspice 45 tries gmin stepping and then source stepping. When both fail it runs a transient for a set time and takes where that ends as the operating point, and it prints no error (ngspice, README.optran). A bench then gives figures from a point that is no solution of the circuit. The engine therefore fails a run in which ngspice reports any of these, whatever it prints after them.

* Source stepping failed.
* A transient op started.
* The last gmin or source stepping that ngspice started has no completed line.

A gmin stepping that failed before a later stepping completed is a converged operating point and passes. The message names the bench and the corner, quotes ngspice's lines, and points at ``run.out`` in the run folder. ``tests/cases/operating_point_unsolvable.spice`` is a loop with no operating point, on which ngspice's gmin and source stepping both fail and its transient op succeeds, and ``tests/test_char_operating_point.py`` runs it through the engine with ``tests/cases/bench_operating_point.spice``. It also runs two cases that pass, one that Newton solves and one that source stepping solves.

Netlist checks
--------------

The engine reads two netlists on every run, the bench and the DUT, and checks both before it simulates. The DUT is the one that the run names: ``build/netlist/CELL.spice`` as regsyn or xschem writes it, ``build/extracted/CELL.spice`` from ``make extract``, or ``$SIGNOFF_NETLIST``, the extracted netlist that signoff hands the engine in sign-off mode.

.. list-table::
   :header-rows: 1

   * - Netlist
     - The engine refuses
   * - bench and DUT
     - a line holding ``IS MISSING``, which xschem writes with exit 0 for a symbol it cannot find (XSchem cheat sheet, section Failures that exit 0)
   * - bench and DUT
     - an auto-named net such as ``net3`` outside a comment, which xschem writes with exit 0 for a pin that touches nothing
   * - bench, after substitution, and DUT
     - any ``${`` left over
   * - bench netlisted by xschem
     - a ``.subckt`` wrapper around the bench
   * - DUT netlisted by xschem
     - a missing ``.subckt`` wrapper
   * - DUT
     - a ``.subckt`` of the DUT's name defined twice in the file, because ngspice would take one of the two without a word
   * - DUT
     - a ``.subckt`` line that names one pin twice, or a pin after a parameter

Pins are matched without regard to case, as SPICE does, and each net keeps the bench's spelling. A ``.subckt`` line's pins end at ``params:`` or at the first ``name=value`` field, with or without spaces around the ``=``. The cases in ``tests/cases/`` whose names begin with ``dut_`` hold one example of each, and ``tests/test_char_netlist.py`` runs them.

Standalone mode
---------------

Run one bench at one corner with::

   make char BENCH=mirror CORNER=ss_cold

The engine writes its own header from the ``[[corner]]`` entries of ``signoff/neuron.limits.toml``. It takes the kit's ``tt`` lib section as the pattern and swaps in the corner's ``parameters_fet``, ``parameters_res`` and ``parameters_cap`` files and its corner and rescap files, because the kit's ss and ff sections pair those devices only with nominal passives. It also writes the kit's ngspice start-up, with ``ngbehavior=hsa`` and one thread, into the run folder.

.. list-table::
   :header-rows: 1

   * - Option of ``python -m regsyn.char BENCH``
     - Effect
   * - ``--corner NAME``
     - corner from the limits file, tt by default
   * - ``--dut PATH``
     - DUT netlist; by default ``build/netlist/DUT.spice``
   * - ``--extracted``
     - use ``build/extracted/DUT.spice``, which ``make extract`` writes with ``signoff extract``
   * - ``--process P``
     - change the corner's process to tt, ss, ff, sf or fs
   * - ``--passives nom|high|low``
     - change the corner's resistors and capacitors together, as the kit pairs them
   * - ``--temp T``, ``--vdd V``
     - change the corner's temperature in C or its supply in V
   * - ``--seed N``
     - switch mismatch on and draw sample N
   * - ``--out FOLDER``
     - run folder; by default ``build/char/BENCH/CORNER``
   * - ``--param NAME=VALUE``
     - a parameter of the bench; repeat the option for each one

A bench can take parameters besides vdd. Its figure code declares them in ``PARAMETERS``, each name with its default, and the engine passes them to ``voltages(vdd, **parameters)``. The comparator bench declares ``vth``, 1.2 V by default, and you run it at another threshold with::

   python -m regsyn.char comparator --corner ss_cold --param vth=0.6

The engine fails on a name that the bench does not declare, on a value that is not a number, and on nan or inf. A run given ``--param`` gets a folder of its own, such as ``build/char/comparator/ss_cold_vth0.6``. A bench without ``PARAMETERS``, such as the mirror bench, takes no ``--param``.

The options ``--process``, ``--passives``, ``--temp`` and ``--vdd`` start from the named corner and change what you give. The changed corner is named by what it holds, such as ``ss_high_-40c_3v0``, and its runs get a folder of that name, so they never mix with the named corner's. The header takes the process's ``parameters_fet`` and corner files and the passives' ``parameters_res``, ``parameters_cap`` and rescap files, so any pairing of the kit can be written (design review, finding 3). This is how the crossings study reaches its 45 points::

   python -m regsyn.char static --extracted --corner tt --process ss --passives low --temp 125 --vdd 3.6

Sign-off mode
-------------

``signoff/neuron.toml`` names ``python3 -m regsyn.char BENCH --signoff`` as a bench command. signoff runs it once per corner and sample. The engine then includes ``$SIGNOFF_HEADER`` as the header and ``$SIGNOFF_NETLIST`` as the DUT, works in ``$SIGNOFF_DIR``, prints the figures, and exits non-zero when anything fails.

signoff sets one variable for each key of a row's ``at``, named ``SIGNOFF_`` and the key in upper case. The engine takes each parameter that the bench declares from its variable, ``vth`` from ``$SIGNOFF_VTH``, and uses the default where the variable is not set. A value that is not a finite number fails the run and names the variable.

Agreement with signoff
----------------------

``tests/test_char_header.py`` charges a 22.2 um square MIM at 1 uA. Standalone, it reads 1.1234 pF at ss_cold and 0.8816 pF at ff_hot, the same as ``signoff sim`` at those corners. ``tests/test_char_signoff.py`` runs the mirror bench standalone on the extracted ``mirror_ref`` for seeds 1 to 40, and gets the same sigma as ``signoff sim``, 0.6209 %.

Mirror bench
------------

``benches/mirror.sch`` sinks 1 uA into the diode of ``mirror_ref`` and holds the output 1.1 V below vdd, where the PMOS diodes of the DAC's bias branch put it. Its figure is ``error_pct`` = (Iout / (N Iin) - 1) x 100, with the ratio N read from the DUT's netlist as the W/L of the output devices over that of the input devices. Dummies, whose gates sit on the rail, do not count.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
     - Run
   * - ``mirror_sigma``, sigma of ``error_pct`` over 40 samples at tt, extracted with RC
     - 0.621 % (limit 1 %, design target 0.7 %)
     - ``signoff run signoff/neuron.toml``
   * - the same over 200 samples of another draw
     - 0.704 %
     - ``signoff sim signoff/neuron.toml mirror --samples 200 --seed 7``
   * - ``error_pct`` without mismatch at tt, extracted
     - 0.303 %
     - ``python -m regsyn.char mirror --extracted``
   * - ``error_pct`` without mismatch at ss_cold and ff_hot, extracted
     - 0.225 % and 0.384 %
     - ``python -m regsyn.char mirror --extracted --corner CORNER``
   * - ``error_pct`` without mismatch at tt, schematic
     - 0.302 %
     - ``make char``

The error without mismatch comes from the drain voltages: the output sits about 1 V above the diode. ``doc/primitives.rst`` gives the mirror's size and why the design target is not held with margin.

Comparator bench
----------------

``benches/comparator.sch`` tests the neuron's threshold comparator, the subcircuit ``comparator`` with pins vdd, vss, vbp, vmem, vth and out. The bench makes vbp from ten PMOS unit diodes fed 1 uA, holds vth at the parameter ``vth``, and loads out with 20 fF, the inverter input and wire that the plan gives the comparator inside the neuron. A trip is the vmem at which out crosses vdd/2. out falls when vmem rises through vth.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``offset_mv``
     - the mean of two trips less vth, in mV. The bench sweeps vmem from vth - 150 mV to vth + 150 mV, then back down, and takes one trip from each sweep. Each sweep runs in 1 mV steps over the whole span and then in 0.1 mV steps 2 mV either side of the trip it found, which gives the trip of a 0.1 mV sweep over the span in a tenth of the time on the extracted cell.
   * - ``delay_ns``
     - the time from vmem rising through vth to out falling through vdd/2. vmem rests at 0 V for 2 us and then ramps at 1 V/us to vth + 0.3 V.
   * - ``restore_ns``
     - the time from vmem stepping back through vth to out rising through vdd/2. vmem holds for 1.5 us and then steps back to 0 V in 1 ns, and out rises through the 0.1 uA load.

The transient stops 2 us after the step back, with a maximum step of 2 ns. The comparator has no hysteresis, so the engine fails the run when the two trips differ by more than 10 mV, because such a gap means a broken bench. It also fails when a sweep never trips or out never crosses vdd/2 in the transient, naming the figure, and when the delay or the restore comes out negative.

``tests/test_comparator_bench.py`` runs the bench on behavioural stand-ins of known offset and delay, and on ``tests/cases/comparator_transistors.spice``, a transistor-level stand-in for trying the bench before the comparator's netlist exists. The stand-in gives these figures without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - vth
     - ``offset_mv``
     - ``delay_ns``
     - ``restore_ns``
   * - tt
     - 1.2 V
     - -0.022
     - 342.6
     - 443.7
   * - tt
     - 0.3, 0.6, 1.2 and 1.5 V
     - -0.039 to 0.017
     - 339.1 to 344.3
     - 425.9 to 449.8
   * - ss_cold
     - 0.3, 0.6, 1.2 and 1.5 V
     - 0.009 to 0.019
     - 332.9 to 344.6
     - 387.3 to 415.9
   * - ff_hot
     - 0.3, 0.6, 1.2 and 1.5 V
     - -0.028 to -0.022
     - 351.0 to 355.7
     - 468.7 to 501.4

Run one of them with ``python -m regsyn.char comparator --dut tests/cases/comparator_transistors.spice --corner CORNER --param vth=VTH``.

Weight DAC bench
----------------

``benches/dac.sch`` measures the weight DAC on the whole neuron, the subcircuit ``neuron``, so that the DAC rows judge the synapse with the comparator, the reset path and the leak mirror on vmem beside it. The bench holds vmem with a source and reads the current that each code delivers into it. In one ngspice run it steps the weights through the 16 codes with ``alter`` and an ``op`` for each code, and prints the currents as ``i00`` to ``i15``. The figures use an endpoint fit, LSB = (I15 - I0) / 15.

The dac and pulse benches drive the neuron's pins as the table gives. Only the pins and the bench's own sources are read, because the internal net names change in extraction.

.. list-table::
   :header-rows: 1

   * - Pin
     - dac bench
     - pulse bench
   * - vdd
     - the corner's supply
     - the same
   * - ibias
     - 1 uA from a current source on a supply of its own, Vfeed
     - the same
   * - ileak
     - the parameter ``ileak_na`` in nA, 1 nA by default, from a current source on a supply of its own, Vleak_supply
     - the same
   * - vth
     - 1.2 V from a source of its own
     - the same
   * - vmem
     - held by Vhold at the parameter ``vmem``, 0.6 V by default
     - held by Vhold at 0.1 V and then at 1.1 V
   * - w3 to w0
     - stepped through the 16 codes
     - codes 1, 8 and 15
   * - pre
     - held at vdd
     - two pulses, or held low
   * - spike
     - 200 fF to ground, the largest load that the datasheet states
     - the same

Give ``--param vmem=V`` to hold vmem at another voltage, and ``--param ileak_na=N`` to feed another leak. The figures are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``lsb_na``
     - the LSB in nA
   * - ``dnl_c01`` to ``dnl_c15``
     - the step into code N in LSB less 1, (I_N - I_N-1) / LSB - 1
   * - ``inl_c01`` to ``inl_c14``
     - how far code N lies from the fit line in LSB, (I_N - I_0) / LSB - N. Codes 0 and 15 lie on the line by the fit.
   * - ``dnl_abs_max``
     - the largest \|DNL\| over the 15 steps
   * - ``inl_abs_max``
     - the largest \|INL\| over codes 1 to 14
   * - ``current_c00_na`` to ``current_c15_na``
     - each code's current into vmem in nA, with the leak mirror's draw, for the datasheet's current by code and its weight resolution across neurons

The engine fails the run when a code's current is missing or not a finite number, when a code from 1 on draws current from vmem, and when the LSB is not positive. Code 0 turns on no unit, so its current is the leak mirror's draw from vmem and the leakage of the drains on vmem, and the engine accepts a current of either sign there.

The leak mirror draws the same current from vmem at every code, because vmem does not move. The endpoint fit takes a common shift out, so the leak moves no figure. On the neuron's schematic at tt every code's current falls by 0.999 to 1.000 nA, and the figures read as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ileak 1 nA
     - ileak 0
   * - ``i00``
     - -0.958 nA
     - +0.041 nA
   * - ``lsb_na``
     - 100.263
     - 100.263
   * - ``dnl_abs_max``
     - 0.0000676 LSB
     - 0.0000674 LSB
   * - ``inl_abs_max``
     - 0.0000388 LSB
     - 0.0000378 LSB

No DNL or INL figure moves by more than 0.00001 LSB, the resolution of the printed currents. These come from ``python -m regsyn.char dac --dut build/netlist/neuron.spice``, with and without ``--param ileak_na=0``. The same bench on the neuron reads ``lsb_na``, ``dnl_abs_max`` and ``inl_abs_max`` within 0.0005 nA and 0.0001 LSB of the synapse-level bench of commit c25fc78 on the synapse's schematic, at tt, ss_cold and ff_hot and at seeds 1 to 5 at tt. At those seeds the two netlists draw the same mismatch for the synapse's devices.

Pulse charge bench
------------------

``benches/pulse.sch`` measures the charge that the neuron's synapse delivers into vmem for one pulse on pre, with the weights at a code. It drives the neuron's pins as the table under Weight DAC bench gives, and holds vmem at 0.1 V and then at 1.1 V. At each voltage it runs codes 1, 8 and 15, so one ngspice run holds six cases. Give ``--param ileak_na=N`` to feed another leak.

Each case takes two transients of 20.5 us. In the first, pre carries two 1 us pulses 10 us apart. They rise at 1 us and at 11 us with 2 ns edges, and the 50 % points of each pulse lie 1 us apart. In the second, pre stays low. In both transients the bench integrates the current into the source on vmem over two windows.

.. list-table::
   :header-rows: 1

   * - Window
     - Span
     - What it holds
   * - first
     - 0.5 us to 3.5 us
     - the first pulse from idle and 1.5 us after it
   * - second
     - 10.5 us to 20.5 us
     - the second pulse over its own 10 us period, from 0.5 us before it rises

A case's error in a window is (Q_pulses - Q_low - code x 100 nA x 1 us) / (100 nA x 1 us) in LSB, where Q_pulses is the window's charge in the run with the pulses and Q_low the same window's charge with pre low. The subtraction removes every current that flows into vmem whether pre pulses or not, the leak mirror's among them (design review, finding 26). The reference is the fixed nominal charge, so an LSB current off its 100 nA counts in the error.

The second window gives the binding figure. A node that floats between pulses, such as the output cascode's source while its path is open, drains the charge it holds into vmem for microseconds after a pulse. In steady operation each pulse starts from where the one before left that node, so the second window holds the charge of a pulse in use. The first pulse starts from idle, and part of its charge arrives after the window ends (design review, finding 23). Its figure is printed by a stretch row and gates nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``charge_error_lsb``
     - the second window's error of the largest magnitude over the six cases, with its sign, held by the project's row ``pulse_charge_error``
   * - ``first_charge_error_lsb``
     - the first window's error of the largest magnitude over the six cases, with its sign, printed by the stretch row ``pulse_first_charge_error``
   * - ``charge_error_lsb_v01_c01``, ``_v01_c08``, ``_v01_c15``
     - the second window's error at codes 1, 8 and 15 with vmem at 0.1 V
   * - ``charge_error_lsb_v11_c01``, ``_v11_c08``, ``_v11_c15``
     - the second window's error at codes 1, 8 and 15 with vmem at 1.1 V
   * - ``first_charge_error_lsb_v01_c01`` to ``first_charge_error_lsb_v11_c15``
     - the first window's error of each case, named in the same way

On the neuron's schematic at tt the leak mirror draws 0.912 nA from vmem at 0.1 V and 1.017 nA at 1.1 V, which alone would move the second window's error by -0.091 and -0.102 LSB. Less the run with pre low, the figures with ileak at 1 nA and at 0 agree within 0.00005 LSB, in ``python -m regsyn.char pulse --dut build/netlist/neuron.spice`` with and without ``--param ileak_na=0``.

The table compares the second window's errors on the neuron's schematic, from ``python -m regsyn.char pulse --dut build/netlist/neuron.spice --corner CORNER``, with those of the synapse's schematic under the synapse-level bench of commit c25fc78. The neuron's larger capacitance on vbp, from the refractory cell's plate and the comparator's gates, lowers the errors by at most 0.0011 LSB, most at code 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - DUT
     - vmem at 0.1 V, codes 1, 8, 15
     - vmem at 1.1 V, codes 1, 8, 15
   * - tt
     - neuron
     - +0.0050, +0.0204, +0.0251
     - +0.0033, +0.0066, -0.0033
   * - tt
     - synapse
     - +0.0050, +0.0206, +0.0259
     - +0.0033, +0.0070, -0.0026
   * - ss_cold
     - neuron
     - +0.0019, +0.0065, +0.0043
     - -0.0004, -0.0112, -0.0325
   * - ss_cold
     - synapse
     - +0.0019, +0.0067, +0.0049
     - -0.0004, -0.0110, -0.0321
   * - ff_hot
     - neuron
     - +0.0146, +0.0397, +0.0381
     - +0.0127, +0.0264, +0.0132
   * - ff_hot
     - synapse
     - +0.0145, +0.0401, +0.0391
     - +0.0127, +0.0268, +0.0142

The bench sets ``reltol=1e-5`` and ``method=gear``, with a maximum step of 20 ns in the run with the pulses and 1 us in the run with pre low, where nothing moves. ``studies/pulse_time_step.py`` compares the methods and steps on the neuron's schematic by default. On the extracted synapse at tt, with the trapezoidal rule, a case's charge moved by up to 0.021 LSB between maximum steps of 5 and 20 ns, and with gear the 10 ns and 20 ns runs agree within 0.0011 LSB and lie within 0.0034 LSB of the trapezoidal rule at 5 ns (``studies/pulse_time_step_extracted.rst``, run on the synapse before the bench moved to the neuron). On the neuron's schematic at tt, gear at 20 ns lies within 0.0011 LSB of the trapezoidal rule at 5 ns and within 0.0002 LSB of gear at 10 ns (``studies/pulse_time_step_neuron.rst``). The 1 us step with pre low changes no figure.

The engine fails the run when a charge is missing or not a finite number, and names the window, the code, the voltage and the run. The bench also prints where each transient stopped, and the engine fails a run that stopped before 20.5 us, because ngspice integrates a window that runs past the end of a transient to a short charge, or to 0 when the window starts past it, and reports no error.

A study that also holds vmem at 0.6 V passes a ``cases`` list to ``figures()`` and ``errors()`` in ``benches/pulse.py``, with ``v06_c01``, ``v06_c08`` and ``v06_c15`` added to ``CASES``. ``raw_names(cases)`` gives the names that the study's run must print. The bench itself runs only the six cases above, and the figure code asks for 0.6 V only when a study gives those cases. The synapse sizing study does so on its own synapse-level copies of the dac and pulse benches, ``studies/synapse_dac_bench.spice`` and ``studies/synapse_pulse_bench.spice``, so that its recorded variants stay comparable with the runs that made them.

Run time
--------

The CI budget counts runs times the time per run. Each time below is the wall time of one ``python -m regsyn.char`` run on a schematic, with one ngspice thread and one run at a time. The synapse-level benches are those of commit c25fc78.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Synapse-level bench on the synapse (s)
     - Neuron (s)
   * - dac
     - tt
     - 0.8
     - 1.1
   * - dac
     - ss_cold
     - 1.0
     - 1.7
   * - dac
     - ff_hot
     - 1.3
     - 5.9
   * - pulse
     - tt
     - 9.3
     - 10.0
   * - pulse
     - ss_cold
     - 7.8
     - 10.6
   * - pulse
     - ff_hot
     - 10.9
     - 11.9

At ff_hot every operating point of the dac bench on the neuron, and six of the pulse bench's, needs ngspice's dynamic gmin stepping, which completes. That makes the neuron's dac run at ff_hot about five times longer than at tt. The synapse alone converges by Newton's iterations at every corner. On the extracted synapse with RC parasitics the synapse-level pulse bench took about 5 minutes a corner, in ``python -m regsyn.char pulse --extracted``.

The extracted neuron with RC parasitics holds about 7800 resistors, and every operating point of it needs gmin stepping. The neuron's benches therefore set ``.option klu noopiter``: KLU solves its matrix about three times as fast as ngspice's default solver, and ``noopiter`` starts each operating point at gmin stepping instead of after a direct iteration that fails. On the extracted neuron at tt the two options cut an ngspice dac run from 31 s to 9 s with one thread, and KLU cut a kick run from 276 s to 67 s with ngspice's default two threads. The figures agreed with the default solver's within 0.0003 LSB and 0.001 %. These are the times of one ``python -m regsyn.char BENCH --extracted --corner tt`` run each on the extracted neuron, five of them at once on five cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run signoff/neuron.toml``
     - Extracted neuron at tt (s)
   * - static
     - 27
     - 2.4
   * - dac
     - 43, and 40 more for the ``msb_unit_removed`` fault
     - 11.6
   * - pulse
     - 3
     - 118
   * - rate
     - 3
     - 201
   * - kick
     - 3
     - 76
   * - membrane
     - 3
     - 4
   * - model
     - 3
     - 302

The membrane and model rows come from ``signoff run signoff/neuron.toml`` at commit 5d2ed57, with the other benches running on the other cores.

Synapse static bench
--------------------

``benches/synapse_static.sch`` holds the weights and pre at 0 V and out at 0.6 V, and feeds 1 uA into ibias from a supply of its own. Its figure ``ivdd_ua`` is the current into the vdd pin alone in uA, which is the bias branch's 1 uA and leakage. Feed ibias from another node than vdd in any bench of your own, or the bias current counts twice. The engine fails the run when the current is missing or flows out of the vdd pin.

Synapse bench tests
-------------------

``tests/test_synapse_benches.py`` runs the three benches on behavioural stand-ins in ``tests/cases/``. The dac and pulse benches run on stand-ins of the neuron, each a synapse stand-in on vmem with a 1:1 leak mirror that draws the bench's ileak current from vmem. ``neuron_ideal.spice`` has one unit of w3 at 1.5 times the others, ``neuron_charge.spice`` adds a known charge at each rising edge of pre, and ``neuron_leak.spice`` has ideal units, so that the leak alone shows, which the pulse bench must take out. The static bench runs on ``synapse_ideal.spice``, which draws 1.25 uA from vdd. The figures must read what the stand-ins hold, with ileak at 1 nA and at 0. The same tests run the neuron's schematic at tt, with ileak at 1 nA and at 0, and the synapse's schematic for the static bench. The synapse guide gives the figures of the extracted synapse.

make does not write the neuron's schematic netlist while its layout is not drawn. Write it, and run one bench on it, with::

   python3 -c "from regsyn.char.netlist import xschem_netlist; xschem_netlist('xschem/neuron.sch', 'build/netlist', subcircuit=True)"
   python -m regsyn.char pulse --corner CORNER
   python -m regsyn.char dac --seed N

Refractory bench
----------------

``benches/refractory.sch`` tests the neuron's reset path, the subcircuit ``refractory`` with pins vdd, vss, vbp, cout, vmem, ileak and spike. The bench makes vbp from ten PMOS unit diodes fed 1 uA on a supply of their own, so that the vdd pin carries the cell's current alone. A bench NMOS pulls cout low for 300 ns from 1 us. Otherwise only a 0.1 uA PMOS unit, on a gate and supply of its own as a stand-in for the comparator's load, and the cell's boost hold cout up, with 20 fF on it. vmem sits on a 22.2 um square of the kit's MIM, which follows the corner's capacitance, precharged by ``.ic`` to vth + 0.5 V = 1.7 V. 1 nA flows into ileak, and spike drives 200 fF. The cell's internal nets are not read, because their names change in extraction, so the bench reads the reset at spike, its buffered image.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``refractory_ns``
     - spike falling through vdd/2 less cout rising through vdd/2: the time the one-shot holds the reset after the comparator recovers
   * - ``reset_residue_mv``
     - vmem 20 ns after spike falls through vdd/2, signed, in mV
   * - ``spike_rise_ns``, ``spike_fall_ns``
     - spike's first rise from 10 to 90 % of vdd and first fall from 90 to 10 %, into 200 fF
   * - ``boost_restore_ns``
     - the pull-down's gate falling through vdd/2 to cout rising through vdd/2
   * - ``boost_ua``, ``load_ua``
     - the current into cout from the cell and from the bench's load, averaged over the last 100 ns that the pull-down holds cout low
   * - ``vbp_kick_mv``
     - the larger of vbp's highest rise and deepest fall from its value at 1 us, over the rest of the transient
   * - ``leak_ratio``
     - the current out of vmem into the cell over the current into ileak, at an operating point with vmem held at 0.6 V
   * - ``ivdd_idle_na``
     - the current into the vdd pin at that operating point, with cout high, in nA

The transient runs 3 us from the operating point with a maximum step of 0.1 ns. After it, ``alter`` takes the hold resistor from vmem to a 0.6 V source from 1e15 ohm, where it carries under 2 fA during the transient, to 1 ohm, and an operating point reads the leak and the idle current. An operating point ignores ``.ic``, so the precharge does not reach it. The bench fails the run, naming the figures, when vmem did not start at the precharge, which catches an operating point that failed to converge, when vmem at the hold point is more than 1 mV from 0.6 V, and when the transient stopped early. The engine fails it when an edge never comes or a time comes out negative.

``tests/test_refractory_bench.py`` runs the bench on ``tests/cases/refractory_bench_ideal.spice``, a behavioural stand-in whose figures are known, on ``refractory_bench_stuck.spice``, whose spike never rises and which must fail naming ``spike_rise_ns``, and on the cell's schematic at tt, where it compares ``refractory_ns``, ``leak_ratio`` and ``boost_restore_ns`` with hand values (``doc/refractory.rst``). Run the bench on the schematic, or on the extracted cell after ``make extract``, with::

   python -m regsyn.char refractory --corner CORNER
   python -m regsyn.char refractory --corner CORNER --extracted

Neuron benches
--------------

Three benches test the whole neuron, the subcircuit ``neuron`` with pins vdd, vss, ibias, ileak, vth, vmem, w3 to w0, pre and spike. Each feeds 1 uA into ibias and 1 nA into ileak, each from a supply of its own, holds vth at 1.2 V from a source of its own, and loads spike with 200 fF, the largest load that the datasheet states. The weights and pre stay low unless a bench says otherwise. The benches read pins alone, because the extracted neuron's internal nets carry other names. ngspice solves the operating point with Cmem open, so every current into vmem starts at 0 A and steps on after it.

Static current bench
--------------------

``benches/static.sch`` finds the operating point with no input. Its figure ``ivdd_ua`` is the current into the vdd pin alone, positive into the pin. ibias and ileak come from their own supplies, so they do not count. The engine fails the run when the current flows out of the vdd pin, and when vmem or spike sits more than 0.12 V, a tenth of vth, above vss, because the neuron is then not at rest.

The row ``static_current`` holds at every combination of -40, 27 and 125 C with 3.0, 3.3 and 3.6 V at each corner. In sign-off mode the engine takes vdd from ``$SIGNOFF_VDD`` and signoff's header sets the temperature. Standalone, ``--corner`` runs each corner at its own vdd and temperature only.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ivdd_ua``
     - Run
   * - tt, 27 C, 3.3 V
     - 1.3125
     - ``python -m regsyn.char static --dut build/netlist/neuron.spice --corner tt``
   * - ss_cold, -40 C, 3.0 V
     - 1.3055
     - the same with ``--corner ss_cold``
   * - ff_hot, 125 C, 3.6 V
     - 1.3209
     - the same with ``--corner ff_hot``
   * - all 27 points
     - 1.3054 to 1.3225, highest at ff_hot, -40 C, 3.6 V
     - ``signoff sim CONFIG static --schematic``

The 27 points come from a copy of the neuron's sign-off configuration with the static bench added and the neuron's empty cell entry taken out, so that signoff takes the schematic netlist. They agree with standalone runs of the engine's own header at the same points within 0.0001 uA.

The figure is the 1 uA bias branch and the comparator's 0.3 uA tail. The comparator's 0.1 uA second-stage load carries current only while that stage pulls its output low, and at rest its output is high.

Two runs of one commit
----------------------

Two sign-off runs of the same commit, one in a clean clone and one in the working tree, drew identical layouts and extracted the same 928.5 fF and 7841 resistors of wiring on the neuron. The extractions numbered the wiring's internal nodes in different orders, so ngspice factored its matrix in a different order, and the transient figures moved by a little. Between the runs of ``make signoff-neuron`` at commit 32fd1d1, the largest moves of each bench's printed figures were these. Every other bench printed identical figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Largest move
   * - kick
     - ``charge_difference_lsb``
     - 0.00048 LSB
   * - pulse
     - ``charge_error_lsb`` and its cases
     - 0.0002 LSB
   * - model
     - ``rate_error_pct_*``
     - 0.0003 %
   * - dac
     - ``current_c*_na`` of a sample
     - 0.001 nA
   * - rate
     - ``rate_*_khz``
     - 0.00006 kHz

A later run moved one more figure. The project's CI run of commit 7fb5014 printed ``supply_current_1ua_ua`` at tt as 3.017 uA, where the run at 32fd1d1 printed 3.015 uA. The mean vdd current of a firing neuron integrates the short current pulse of every spike, so it follows the time steps more closely than the rate does.

The power-up bench's ``first_spike_periods`` at ss_cold read 0.966435 in a run at 765a6e5 and 0.966254 in the run at bf4bc67, a move of 0.0002 periods, with the same bench and netlist.

The datasheet prints each figure at a resolution above these moves, and its staleness check in ``make check`` allows one unit of the last printed digit. It prints the supply current at 1 uA to 0.01 uA, the energy a spike to three significant digits, and the power-up figure in periods to 0.01 for this reason.

Firing rate bench
-----------------

``benches/rate.sch`` steps 10 nA, 100 nA and 1 uA into vmem at 1 us, one transient for each in one ngspice run. A spike is a rising crossing of spike through vdd/2. The rate is one over the mean period of the spikes after the first, (t_last - t_first) / (N - 1), because the first spike starts from rest with no reset before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``rate_10na_khz``, ``rate_100na_khz``, ``rate_1ua_khz``
     - the rate at each input, in kHz
   * - ``slope_10na_100na``, ``slope_100na_1ua``
     - log10 of the ratio of the rates over log10 of the ratio of the inputs, for each decade
   * - ``refractory_ns``
     - the mean width at vdd/2 of every whole reset pulse of the 1 uA run, read at spike
   * - ``supply_current_1ua_ua``
     - the mean vdd current of the 1 uA run from its first spike to its last, whole periods only, positive into vdd, in uA

.. list-table::
   :header-rows: 1

   * - Input
     - Transient
     - Largest time step
   * - 10 nA
     - 1.45 ms
     - 1 us
   * - 100 nA
     - 140 us
     - 100 ns
   * - 1 uA
     - 18 us
     - 20 ns

Each transient gives at least eight spikes at ss_cold, where Cmem is 1.124 pF and the period is longest. The engine fails a run in which fewer than seven spikes come, so the mean holds at least six periods. It also fails a transient that stopped early, a rate that does not rise with the input, and a reset width that is not between 0 and the 1 uA period.

The bench sets ``reltol=1e-5``. At ngspice's default, the period at 100 nA moved by 3.4 % between largest steps of 100 and 50 ns. Give ``--param step_scale=0.5`` to halve every largest step. On the schematic neuron at tt, the periods at the three inputs moved by at most 0.003 % when the steps were halved, in ``python -m regsyn.char rate --dut build/netlist/neuron.spice --corner tt`` with and without ``--param step_scale=0.5``. These are the figures of the schematic neuron, each from ``python -m regsyn.char rate --dut build/netlist/neuron.spice --corner CORNER``, which takes 25 to 28 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``rate_10na_khz``
     - ``rate_100na_khz``
     - ``rate_1ua_khz``
     - ``slope_10na_100na``
     - ``slope_100na_1ua``
     - ``refractory_ns``
   * - tt
     - 6.902
     - 72.28
     - 563.9
     - 1.020
     - 0.892
     - 179.4
   * - ss_cold
     - 6.179
     - 64.97
     - 516.5
     - 1.022
     - 0.900
     - 164.5
   * - ff_hot
     - 7.847
     - 80.81
     - 614.4
     - 1.013
     - 0.881
     - 177.1

The supply current while firing sets the datasheet's energy a spike, vdd times that current over the rate. In ``tests/test_neuron_benches.py`` the bench reads 2.396 uA on the schematic neuron at tt, against a static current of 1.31 uA, and the test checks it twice. A second simulation integrates the vdd charge over six periods and agrees within 0.1 %. Doubling the 200 fF load on spike adds 0.6600 pC a spike, the hand value of 200 fF x 3.3 V, so the figure's scale and sign are right. The same test shows that each spike takes about 1.9 pC from vdd above the static current, about three times the load's charge, so most of a spike's energy goes into the cell's own nodes and the crossover current of its logic.

The upper decade's slope stays below the row's 0.9 at tt and ff_hot. The plan expects about 0.88 for a comparator delay near 310 ns, and the comparator's measured delay is about 467 ns (``doc/comparator.rst``). The period at 1 uA is 1.773 us at tt, of which about 480 ns is dead time beyond the charging of vmem.

Reset kick bench
----------------

``benches/kick.sch`` measures how much the end of a reset moves the charge of a synapse pulse that starts at once (design review, finding 24). The weights stay at code 15 throughout. At 1 us a bench source forces a spike with 10 uA for 200 ns into vmem. Its 2 pC lifts vmem past vth at every corner. One ngspice run holds four transients of 12 us.

.. list-table::
   :header-rows: 1

   * - Run
     - What it holds
   * - low
     - pre held low. The bench reads where the reset ends, at spike falling through vdd/2, and places the pulses of the other runs from that time.
   * - after
     - a 400 ns pre pulse whose rise is centred on the end of the reset
   * - rest
     - the same pulse 5 us later, with vmem at rest and vbp settled
   * - calibrate
     - pre held low and a bench source of 1.5 uA for the same 400 ns at the time of the rest run's pulse, a known charge of 15 LSB

One LSB is 100 nA x 400 ns = 40 fC. The pulse is 400 ns, not the 1 us of the pulse bench, because a code-15 pulse of 1 us would lift vmem by 1.5 V, past vth. A 400 ns pulse lifts it by 0.6 V at tt and 0.68 V at ff_hot.

Each window runs from 100 ns before its pulse to 3 us after the pulse starts. The bench reads vmem's rise over each window and takes away the rise over the same window in the low run, which removes the leak and the reset's own residue. The known charge converts rise into charge, so the figures count every capacitance on vmem, not the plate alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``charge_after_reset_lsb``
     - 15 x (rise of the after run - rise of the low run) / (rise of the calibrate run - rise of the low run), in the window at the end of the reset
   * - ``charge_at_rest_lsb``
     - the same for the rest run, in the window 5 us later
   * - ``charge_difference_lsb``
     - ``charge_after_reset_lsb`` less ``charge_at_rest_lsb``, with its sign

The engine fails the run when any run holds other than the one forced spike, when vmem reaches vth in a window, when the reset ends outside 1 to 4 us, where both windows fit the transient, when the known charge gives a capacitance outside 0.5 to 2 pF, when a pulse delivers no charge, and when a transient stops early. The bench integrates by gear with ``reltol=1e-5`` and a largest step of 10 ns. Halving the step with ``--param step_scale=0.5`` moved ``charge_difference_lsb`` by 0.0001 LSB at tt.

These are the figures of the schematic neuron, each from ``python -m regsyn.char kick --dut build/netlist/neuron.spice --corner CORNER``, which takes about 8 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``charge_difference_lsb``
     - ``charge_after_reset_lsb``
     - ``charge_at_rest_lsb``
   * - tt
     - 0.044
     - 14.679
     - 14.635
   * - ss_cold
     - 0.048
     - 14.713
     - 14.665
   * - ff_hot
     - 0.031
     - 14.585
     - 14.554

Both charges read about 2.5 % below 15 LSB, because each pulse starts from idle and part of its charge reaches vmem after the window ends (design review, finding 23).

Neuron bench tests
------------------

``tests/test_neuron_benches.py`` runs the figure code of the three benches on hand values, including a value just past each limit that it enforces, and runs the benches on the schematic neuron at tt, netlisted from ``xschem/neuron.sch`` into a folder of the test's own.

.. list-table::
   :header-rows: 1

   * - Hand check
     - Hand value
     - Bench
   * - ``ivdd_ua``
     - 1 uA bias branch and 0.3 uA tail, 1.3 uA
     - 1.3125 uA, 1.0 % above
   * - period at 100 nA
     - the charge from vss to vth over (100 nA - 1 nA), plus the dead time of the 1 uA run, 13.525 us
     - 13.835 us, 2.3 % above
   * - ``charge_at_rest_lsb``
     - 15 LSB
     - 14.635 LSB, 2.4 % below

A second simulation drives vmem with a 0.1 V/us ramp from vss to vth, with the leak off, and integrates the current. It gives 1.2912 pC, 1.076 pF on average, against the 1 pF of the plate. With the plate's Cmem x vth alone, the hand period is 12.695 us and the bench reads 9.0 % above it. Each check holds within 10 %, which a factor of 2 fails.

Spike count bench
-----------------

``benches/spikes.sch`` runs the neuron with its digital part beside it in d_cosim, from the libraries that ``make verilog`` builds (``doc/neuron.rst``, Digital part). It feeds the neuron as the rate bench does, with 200 fF on spike, and runs one transient of 75 us with a largest step of 20 ns.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - reset_n low, weights 0, no input
   * - 0.1 us
     - reset_n rises, releasing the register and the counter
   * - 0.2 to 0.6 us
     - load high, with the data inputs at code 11
   * - 0.4 us
     - the clock's one rising edge loads code 11 onto w3 to w0
   * - 1 us
     - 1 uA steps into vmem
   * - from 2 us
     - pre pulses of 1 us every 4 us

Every logic input passes an ``adc_bridge`` with thresholds at 45 % and 55 % of vdd. Between them the bridge gives an unknown state, which the Verilator models ignore, so an input changes only once it has crossed both. Every output passes a ``dac_bridge`` to 0 or vdd with 1 ns edges. At the end the bench prints the register's and the counter's outputs as fractions of vdd.

With A devices in a deck, ngspice lowers its transient tolerance ``trtol`` from 7 to 1 and ignores ``.option trtol``. The bench sets ``xtrtol=7`` in its control code, which keeps the tolerance of the rate bench. On the extracted neuron at tt, with code 9, the run then took 5176 time points where it had taken 7901, and counted the same 40 spikes.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``analog_spikes``
     - the rising crossings of spike through vdd/2 in the waveform, counted between successive time points
   * - ``count_error``
     - the counter's value, read from its eight bridged outputs with count[7] first, less ``analog_spikes``

The engine fails a run that stopped before 75 us, one whose register does not read code 11 at the end, one with an output off its rails by more than 1 % of vdd, one with a crossing count that is no whole number, and one with fewer than 32 spikes or 256 or more, where the counter wraps. The run's length is the cap. It gives 37 spikes at ss_cold, the slowest corner, both at 3.3 V and at 5.0 V. Code 11 reads 13 with its bits reversed, so a register or a bus that swaps w3 to w0 fails the bench.

``tests/test_spikes.py`` runs the bench on two stand-in neurons whose spike is a known waveform, so that the crossing count and the counter can each be held to a hand count.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Waveform
     - Hand count
     - Bench
   * - ``tests/cases/spikes_synthetic_neuron.spice``
     - 33 whole pulses, a pulse whose peak touches vdd/2, and a pulse that a glitch to 1.0 V splits in two
     - 35 crossings, counter 35
     - ``analog_spikes`` 35, ``count_error`` 0
   * - ``tests/cases/spikes_shallow_glitch_neuron.spice``
     - 33 whole pulses and a pulse that a glitch to 1.6 V splits at vdd/2, above the bridge's lower threshold
     - 35 crossings, counter 34
     - ``analog_spikes`` 35, ``count_error`` -1

A waveform that dwells at vdd/2 crosses it on every wiggle of the solution, and the crossing count then runs far above the counter's. A stand-in whose pulse held a plateau at exactly vdd/2 for 195 ns gave 43 crossings where the counter read 35. The neuron's spike passes vdd/2 in a few ns, so the bench keeps the plain count, and ``count_error`` reports any such disagreement.

One run on the extracted neuron takes 124 to 160 s with one ngspice thread, in ``signoff run signoff/neuron.toml`` at commit 92d6858 with eight runs at once on eight cores.

Membrane charge bench
---------------------

``benches/membrane.sch`` measures the charge that lifts vmem from vss to vth with the neuron idle, for the model's membrane capacitance (``doc/model.rst``). It feeds the neuron as the other neuron benches do, with the weights and pre low, and drives vmem from a source that ramps from vss at 1 us to 10 mV below vth over 12 us, 0.1 V/us, and then holds for 2 us. It integrates the source's current over the ramp and over the ramp's last 20 mV, and reads the current once vmem is held.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``charge_pc``
     - the ramp's charge less the held current over the ramp, the leak mirror's, plus the last 10 mV to vth at the capacitance of the ramp's last 20 mV
   * - ``capacitance_pf``
     - ``charge_pc`` over vth, judged by the stretch row ``membrane_capacitance``

The ramp stops 10 mV short of vth, where the comparator has not tripped at any corner. The engine fails a run in which spike rises above 0.3 V, because the reset would then sink the ramp's current, a run whose steady current carries more than 5 % of the charge, a capacitance outside 0.5 to 2 pF, and a transient that stopped early. ``tests/test_model_bench.py`` holds the figure code to hand values of a linear capacitance, and ``tests/test_neuron_benches.py`` runs the bench on the schematic neuron at tt against a second simulation that ramps vmem right up to vth with the leak off. The two read 1.29268 and 1.29134 pC, 0.1 % apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``capacitance_pf``
     - The plate from the kit's values (pF)
   * - tt
     - 1.12778
     - 1.00014
   * - ss_cold
     - 1.25674
     - 1.12489
   * - ff_hot
     - 1.00834
     - 0.88238

These come from ``signoff run signoff/neuron.toml`` at commit 5d2ed57 on the extracted neuron. Beside the plate, vmem carries 0.126 to 0.132 pF: 51.8 fF of wiring in the extraction and the rest in the devices on vmem.

Model bench
-----------

``benches/model.sch`` places the extracted neuron and the Verilog-A model side by side, each through ``benches/dut_neuron.sym``, the model as the subcircuit ``neuron_model`` from ``va/neuron_model.spice``. The bench names that file in ``SUBCIRCUITS`` and the library ``build/va/neuron.osdi`` in ``LIBRARIES``, loads the library with ``pre_osdi``, and includes ``va/params/CORNER.spice`` for the corner it runs. Each side has its own ibias, ileak and input sources and its own 200 fF on spike, and they share vdd, vth, the weights at 0 and pre low.

One ngspice run steps 10, 31.6, 100 and 316 nA and 1 uA into both vmem nodes at 1 us, one transient for each. Each side's rate is one over the mean period of its spikes after the first, as in the rate bench, and the engine fails a run in which either side gives fewer than seven spikes.

.. list-table::
   :header-rows: 1

   * - Input
     - Transient
     - Largest time step
   * - 10 nA
     - 1.29 ms
     - 1 us
   * - 31.6 nA
     - 390 us
     - 300 ns
   * - 100 nA
     - 125 us
     - 100 ns
   * - 316 nA
     - 43 us
     - 40 ns
   * - 1 uA
     - 17.7 us
     - 20 ns

Each transient holds the step at 1 us and seven periods of the extracted neuron at ss_cold, the slowest corner, with at least 5 % to spare. Every spike of the extracted neuron costs a few hundred time points, so the runs hold no more spikes than that.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``rate_error_pct_10na`` to ``rate_error_pct_1ua``
     - (model rate - neuron rate) / neuron rate x 100 at each input, judged by the specification's ``model_rate`` rows
   * - ``rate_neuron_CASE_khz``, ``rate_model_CASE_khz``
     - each side's rate in kHz, printed by the stretch rows ``model_bench_neuron_CASE`` and ``model_bench_model_CASE``

The bench sets ``reltol=1e-5`` and KLU, as the rate bench does. The model bounds ngspice's time step near its own events (``doc/model.rst``), which adds time points to the extracted neuron's solution too. On the extracted neuron at tt with one current each, the model took a 10 nA run from 3806 to 6888 time points and from 45 s to 63 s, and a 1 uA run from 2932 to 4136 points and from 34 s to 39 s. The figures and the run times are in ``doc/model.rst``.


Power-up bench
--------------

``benches/powerup.sch`` shows that the neuron starts firing after the supply comes up with its inputs already flowing, and that it does not latch with an input present at the operating point (design review, findings 6 and 29). One ngspice run holds three cases, each with the weights and pre low and 200 fF on spike.

.. list-table::
   :header-rows: 1

   * - Case
     - Supplies
     - Input into vmem
     - Transient
   * - ``10na``
     - vdd and the supplies of ibias, ileak and the input ramp from 0 V to the corner's vdd in 10 us, and vth ramps from 0 to 1.2 V with them
     - 10 nA from time 0
     - 810 us, largest step 1 us
   * - ``1ua``
     - the same ramp
     - 1 uA from time 0
     - 28 us, largest step 20 ns
   * - ``1ua_dc``
     - every supply at its value from the operating point on
     - 1 uA from the operating point on
     - 18 us, largest step 20 ns

ibias gets 1 uA, ileak 1 nA and vmem the input, each from a supply of its own that ramps with vdd. Each source is a B source that gives its current while its supply stands at least 0.15 V above the node it feeds, and whose current falls to nothing over a 30 mV knee below that, as a PMOS source's output does. An ideal source would force ibias and vmem above a supply that is still at 0 V. The input's level is a parameter that ``alterparam`` and ``reset`` change for each case, because a B source that read its level from a node of its own ran about ten times as slowly.

In the ``1ua_dc`` case ngspice solves the operating point with Cmem open, so vmem starts at vth with the reset half on and sinking the input. That equilibrium is unstable, and the loop leaves it by its own gain. Without a disturbance the time it took followed the time step alone: 0.16, 0.34 and 4.9 us at largest steps of 5, 20 and 100 ns at tt. So in every case a bench source gives vmem 68 aC at 10 ns, sqrt(kT C) at 27 C on vmem's 1.13 pF, one sigma of its thermal noise. With it the first spike came 0.1053 us after time 0 at a 20 ns step and 0.1046 us at 10 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``first_spike_periods_CASE``
     - (time of the first rise of spike through vdd/2 after the ramp ends - end of the ramp) / the steady period. The ramp ends at 10 us, or at time 0 in the ``1ua_dc`` case. A spike already high as the ramp ends is not counted, because its edge came while the supply was still rising.
   * - ``first_spike_periods``
     - the latest of the three cases, judged by the project's binding row ``powerup_first_spike`` at 1.5 periods at most
   * - ``period_us_CASE``
     - the mean period of the spikes after the first
   * - ``first_spike_us_CASE``
     - the first spike's time after the ramp's end, in us
   * - ``release_us_CASE``
     - the time at which the reset first releases vmem, where spike first falls through half of the present vdd once vdd has passed 1.0 V. Below about one thick-oxide threshold every logic node sits within millivolts of vss and of vdd/2, so a crossing there means nothing.
   * - ``spikes_after_CASE``
     - the spikes after the first, at least two at 10 nA and five at 1 uA, or the run fails
   * - ``vmem_ramp_end_CASE``
     - vmem as the ramp ends

The engine fails the run when no spike rises after the ramp, and says whether spike stayed low or stayed high, when too few spikes follow the first, and when a transient stops early. Each transient leaves room for a first spike at 1.5 periods and the spikes after it, at longest periods of 200 us at 10 nA and 2.5 us at 1 uA, so a late first spike still gets its figure.

During the ramp the comparator's output stays low until the bias is up, so the reset holds vmem at vss. The reset first lets go as vdd passes 1.38 V at tt, 1.50 V at ss_cold and 1.21 V at ff_hot, 42 %, 50 % and 34 % of the way up the ramp. The ramp then lifts vmem through the capacitance of the devices on it, to 0.18 V at tt as the ramp ends with 10 nA flowing. At 1 uA the neuron already fires during the ramp, with vth ramping too.

The bench took 113 s of CPU time at tt on the extracted neuron, 111 s at ss_cold and 118 s at ff_hot, one ngspice thread each. These times and the figures below come from standalone runs, ``python -m regsyn.char powerup --extracted --corner CORNER``, of the bench as committed at 765a6e5.

Time step
~~~~~~~~~

At tt on the extracted neuron, with ``--param step_scale``:

.. list-table::
   :header-rows: 1

   * - step_scale
     - ``first_spike_periods_10na``
     - ``first_spike_periods_1ua``
     - ``first_spike_periods_1ua_dc``
     - CPU time
   * - 0.5
     - 0.850622
     - 0.178007
     - 0.051468
     - 118 s
   * - 1
     - 0.850629
     - 0.177911
     - 0.051798
     - 113 s

Tests
~~~~~

``tests/test_powerup.py`` runs the figure code on hand values and runs the bench on four stand-in neurons, each a few resistors and sources under ``tests/cases/``. Two give a train of 200 ns pulses every 2 us whose first rise through vdd/2 comes 1.4 and 1.6 periods after the ramp's end, just inside and just past the row. A sense node charged to vdd at the operating point tells the ``1ua_dc`` case from the ramps. The figures read 1.4 and 1.6 periods, the release 205 ns after the first rise, and vmem at the ramp's end reads the input current on 1 Mohm: 0.01 V at 10 nA and 1.0 V at 1 uA. One stand-in never fires and one holds spike at vdd, and the engine fails each, naming which.

The hand check of the first spike uses the ``10na`` case at tt. From the ramp's end vmem charges from 0.1826 V to vth on the membrane bench's 1.128 pF with 10 nA less the leak's 1.001 nA, which takes 127.5 us, and the comparator adds its 0.467 us delay. The hand value of 128.0 us lies 1.5 % below the 129.9 us that the bench reads.

Corner crossings study
----------------------

Sign-off gates the three named corners, and the static row at 27 points. ``make crossings`` runs every binding row's bench on the extracted netlists at 45 points, to show whether any point between or across the named corners breaks a row. It runs outside CI. Its report is ``doc/crossings.md``, with each row's value at each point in ``doc/crossings.csv``. Both are generated by ``python -m regsyn.crossings report`` and committed. The datasheet reads the committed CSV.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - process and passives
     - tt with nominal passives, ss with passives low and high, ff with passives low and high
   * - temperature
     - -40, 27 and 125 C
   * - supply
     - 3.0, 3.3 and 3.6 V

The study runs the static, dac, pulse, comparator, mirror, spikes, powerup and refractory benches nominal at every point, each with ``--extracted --corner tt --process P --passives X --temp T --vdd V`` in a folder of its own, ``build/crossings/POINT/BENCH``. These benches hold every binding row of the specification and of the project except two kinds. ``cell_area`` is the layout's and does not change with the point. The ``model_rate`` rows compare the model with the neuron, and the model's parameters are fitted only at the named corners.

The mismatch rows then run 40 samples, with seeds 1 to 40, at the four points where their bench's nominal figure comes nearest its limits, and at tt beside them. The dac bench's points are ranked by its nominal rows, ``dac_dnl_nominal`` and ``dac_inl_nominal``, as a share of their limits, the comparator's by ``comparator_offset_nominal``, and the mirror's by the magnitude of ``error_pct``. A nominal run that failed ranks first.

A bench that fails at a point is a finding of the study, not a failure of the run. The study writes the engine's last words into the run folder's ``failed.txt``, and the report counts the point against every row of that bench. The report fails, naming the folder, when a run folder holds neither ``figures.txt`` nor ``failed.txt``, and naming the file and line, when a figure is garbled.

You run it with::

   make crossings JOBS=6

``JOBS`` sets the ngspice runs at once, every core of the affinity mask by default. Each run uses one ngspice thread. The study prints each run as it finishes. ``make crossings-report`` writes the report again from ``build/crossings`` without running anything.

``tests/test_crossings.py`` builds stand-in study folders. It checks that the worst point is found whether it stands first or last in the grid, that a point past a limit and a failed run are findings, that a missing run, a missing sample and a garbled run each fail, and that the sampled points follow the worst nominal offsets in either order. It also runs the static bench at ss_high_-40c_3v0 through the study's own command and ``signoff sim`` at ss_cold, -40 C and 3.0 V, and holds the two within 1 %.
