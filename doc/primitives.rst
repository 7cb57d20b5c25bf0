Primitives
==========

regsyn draws every matched cell from a small set of primitives. Each primitive is a Python function that takes sizes and returns a cell with its layout, its netlist and its port list. This guide covers the thick-oxide device rows, the guard rings and the interdigitated mirror, which are built in this release.

Devices
-------

``regsyn.devices.draw_row`` draws one diffusion strip of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers. Neighbouring fingers share their diffusion. Each diffusion region carries a column of contacts with li1 and met1 over it. A finger is contacted at the top, or at the bottom when it is a dummy. The strip carries nsdm or psdm, and an nfet strip also carries hvntm. The caller draws the well, the hvi marker and the ring around the whole device.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - W per finger
     - at least 0.42 um
   * - L
     - at least 0.5 um
   * - Grid
     - 5 nm for every coordinate

``regsyn/tech.py`` holds each rule value beside its rule name from the kit's KLayout deck or Magic tech file.

Guard rings
-----------

``regsyn.guard.draw_ring`` draws a closed tap ring 0.29 um wide around an opening, with contacts, li1 and met1 along all four sides. A p+ ring sits in the substrate and is tied to vss. An n+ ring sits in n-well and is tied to vdd. The ring cells alone are built at three sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Inner side
     - Port
   * - ``tap_ring_s``, ``tap_ring_m``, ``tap_ring_l``
     - p+ in the substrate
     - 10, 20, 40 um
     - vss
   * - ``nwell_ring_s``, ``nwell_ring_m``, ``nwell_ring_l``
     - n+ in n-well, with hvi over the well
     - 10, 20, 40 um
     - vdd

Mirror
------

``regsyn.primitives.mirror.mirror`` draws a 1:N mirror on one diffusion strip. The fingers come in pairs that share a drain, and the pairs of the input device A and the output device B are placed mirror-symmetric about the centre, so that both devices have one centroid. One dummy finger sits at each end of the strip. A dummy's gate and both diffusions are on the rail, which is the net of the diffusion it shares. The gates of A and B share one li1 strap, which A's drains tie to. The drains of A and B run up in met1 to the in and out buses in met2. The sources run down in met1 to the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - NMOS mirror
     - PMOS mirror
   * - in
     - diode input, met2
     - diode input, met2
   * - out
     - mirrored output, met2
     - mirrored output, met2
   * - rail
     - vss, met1 on the p+ ring
     - vdd, met1 on the n+ ring

The six mirrors of the primitive library are all 1:1, with two finger pairs a side. The reference mirror ``mirror_ref`` of the neuron is drawn by the same generator.

.. list-table::
   :header-rows: 1

   * - Size
     - W x L per finger
     - Fingers a side
     - WL a side
     - Pattern of pairs
   * - s
     - 2.0 x 1.0 um
     - 4
     - 8 um2
     - B A A B
   * - m
     - 2.5 x 2.5 um
     - 4
     - 25 um2
     - B A A B
   * - l
     - 5.0 x 3.5 um
     - 4
     - 70 um2
     - B A A B
   * - ``mirror_ref``
     - 0.65 x 20 um
     - 4
     - 52 um2
     - B A A B

Results
~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml`` on the extracted cells, with 1 uA into the diode and the output held at the diode's voltage by the bench ``benches/mirror_ratio.sp``. The sigma figures are stretch rows over 40 fixed-seed samples at tt. A 40-sample sigma is itself uncertain by about 11 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Ratio error, every corner
     - sigma(dI/I) at 1 uA
   * - ``mirror_n_s``
     - 82.8 um2
     - within 0.1 %
     - 9.29 %
   * - ``mirror_n_m``
     - 179.9 um2
     - within 0.1 %
     - 4.09 %
   * - ``mirror_n_l``
     - 340.0 um2
     - within 0.1 %
     - 2.33 %
   * - ``mirror_p_s``
     - 90.3 um2
     - within 0.1 %
     - 9.31 %
   * - ``mirror_p_m``
     - 193.2 um2
     - within 0.1 %
     - 4.60 %
   * - ``mirror_p_l``
     - 357.8 um2
     - within 0.1 %
     - 3.40 %

These mirrors run at a W/L of 2 to 5.7, so at 1 uA they sit near weak inversion, where gm/Id is high and the current mismatch is large. For a 1 uA bias mirror with sigma(dI/I) under 1 %, draw long narrow fingers in strong inversion, as ``mirror_ref`` does. There sigma(dI/I) falls as 1/L whatever the width, so ``mirror_ref`` takes L = 20 um, the longest that one model bin of nfet_g5v0d10v5 covers (8 to 20.2 um). ``python3 studies/mirror_ref_length.py`` compares candidate fingers over 40 samples at tt on the schematic netlist:

.. list-table::
   :header-rows: 1

   * - W x L per finger
     - WL a side
     - error_pct without mismatch
     - sigma over 40 samples
   * - 0.65 x 12 um
     - 31 um2
     - 0.334 %
     - 1.273 %
   * - 0.65 x 15 um
     - 39 um2
     - 0.283 %
     - 1.021 %
   * - 0.65 x 20 um
     - 52 um2
     - 0.229 %
     - 0.768 %
   * - 1.0 x 15 um
     - 60 um2
     - 0.582 %
     - 0.950 %
   * - 2.5 x 7 um
     - 70 um2
     - 1.388 %
     - 1.845 %

The chosen 0.65 x 20 um fingers give 0.733 % on the extracted cell, just above the design target of 0.7 % and inside the limit of 1 %. A longer device needs fingers in series, which the generator does not draw yet. Its strip is 203 um long and the cell is 845 um2. ``doc/characterization.rst`` gives its sign-off figure.

Layout check
------------

``make check-layout`` reads each cell's GDS with klayout.db. It fails, naming the strip and its cell, when a device's diffusion is not inside a closed tap ring of the right type: p+ outside n-well for an nfet, n+ in n-well for a pfet. In a matched primitive it also fails when a strip does not end, at both ends, in a gate whose poly and both neighbouring diffusions are on one net. LVS drops such a shorted dummy, so LVS cannot see a missing one. A ring cell fails when its ring is not closed.

Rules for blocks not built yet
------------------------------

The second review of the plan found two cases for blocks that come later. Their rules are kept here until the blocks exist.

* The neuron drives its spike pin from an inverter pair inside the cell, fed by the reset signal (comparator OR one-shot), and not from the comparator's 0.1 uA second stage. The neuron states the largest load on spike, and every neuron bench places that load on spike.
* The DAC's PMOS bias branch takes 1 uA from the 1:1 reference mirror into ten unit diodes matched with the array, not a single 100 nA diode. The row ``dac_lsb_spread`` in ``signoff/neuron.toml`` holds the spread of the LSB between neurons.
