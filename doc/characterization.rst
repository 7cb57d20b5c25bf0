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
     - a voltage from the figure code's ``voltages(vdd)``, ``vdd`` among them
   * - ``${CORNER}``
     - the corner's name
   * - ``${TEMPERATURE}``
     - the corner's temperature in C
   * - ``${DUT_PATH}``
     - the DUT netlist, schematic or extracted
   * - ``${PIN|net|pin}``
     - the net, placed in the order of the DUT's ``.subckt`` line

The control code prints each raw value as ``name = value``. The figure code names the raw values it needs in ``RAW`` and computes the figures from them in ``figures()``.

``make benches`` netlists every bench once with ``xschem -n -s -r -x -q --tcl "set lvs_netlist 1"``, with ``$HOME/.xschem`` created first and ``--tcl 'set undo_type memory'``. ``make all`` does this too.

Rendering a bench
-----------------

For each run the engine takes the netlisted bench through these steps.

1. It fails on any line with ``IS MISSING`` or an auto-named net such as ``net3``, naming the line, because xschem exits 0 on both (XSchem cheat sheet, section Failures that exit 0).
2. It replaces the conditions, and fails on a condition it has no value for.
3. It rewrites each DUT line in the pin order of the DUT's ``.subckt`` line, continuation lines and bus bits included. A DUT pin that the bench does not name, or a bench pin that the DUT lacks, fails with the pin's name.
4. It fails on any ``${`` that is left.
5. It puts the model header after the title line, runs ngspice in batch mode with one thread in a run folder of its own, and fails when ngspice exits non-zero or prints an error.
6. It reads the raw values. A value that is missing, printed as something other than a finite number, or printed twice with two values fails.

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
   * - ``--seed N``
     - switch mismatch on and draw sample N
   * - ``--out FOLDER``
     - run folder; by default ``build/char/BENCH/CORNER``

Sign-off mode
-------------

``signoff/neuron.toml`` names ``python3 -m regsyn.char BENCH --signoff`` as a bench command. signoff runs it once per corner and sample. The engine then includes ``$SIGNOFF_HEADER`` as the header and ``$SIGNOFF_NETLIST`` as the DUT, works in ``$SIGNOFF_DIR``, prints the figures, and exits non-zero when anything fails.

Agreement with signoff
----------------------

``tests/test_char_header.py`` charges a 22.2 um square MIM at 1 uA. Standalone, it reads 1.1234 pF at ss_cold and 0.8816 pF at ff_hot, the same as ``signoff sim`` at those corners. ``tests/test_char_signoff.py`` runs the mirror bench standalone on the extracted ``mirror_ref`` for seeds 1 to 40, and gets the same sigma as ``signoff sim``, 0.7330 %.

Mirror bench
------------

``benches/mirror.sch`` sinks 1 uA into the diode of ``mirror_ref`` and holds the output 1.1 V below vdd, where the PMOS diodes of the DAC's bias branch put it. Its figure is ``error_pct`` = (Iout / (N Iin) - 1) x 100, with the ratio N read from the DUT's netlist as the W/L of the output devices over that of the input devices. Dummies, whose gates sit on the rail, do not count.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
     - Run
   * - ``mirror_sigma``, sigma of ``error_pct`` over 40 samples at tt, extracted with RC
     - 0.733 % (limit 1 %, design target 0.7 %)
     - ``signoff run signoff/neuron.toml``
   * - ``error_pct`` without mismatch at tt, extracted
     - 0.245 %
     - ``python -m regsyn.char mirror --extracted``
   * - ``error_pct`` without mismatch at tt, schematic
     - 0.229 %
     - ``make char``
   * - ``error_pct`` without mismatch at ss_cold, schematic
     - 0.256 %
     - ``make char CORNER=ss_cold``

The error without mismatch comes from the drain voltages: the output sits about 1 V above the diode.
