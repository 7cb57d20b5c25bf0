Primitives
==========

regsyn draws every matched cell from a small set of primitives. Each primitive is a Python function that takes sizes and returns a cell with its layout, its netlist and its port list. This guide covers the thick-oxide device rows, the single device, the guard rings and the interdigitated mirror, which are built in this release.

Devices
-------

``regsyn.devices.draw_row`` draws one diffusion strip of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers. Neighbouring fingers share their diffusion. Each diffusion region carries a column of contacts with li1 and met1 over it. Active fingers are contacted above the strip and dummies below it, or the other way round when the row is flipped. A finger may carry its own L, which the folded mirror uses for short dummies. The strip carries nsdm or psdm, and an nfet strip also carries hvntm. The caller draws the well, the hvi marker and the ring around the whole device.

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

Single device
-------------

``regsyn.primitives.mos.mos`` draws one device of nf fingers inside a square ring of its well's type: an nfet in a p+ tap ring, a pfet in an n+ ring in n-well. Sources and drains alternate along the strip, sources first. The gate is strapped in li1 and reached on a met1 pad left of the strip, the drains join a met2 bus above the strip and the sources one below it. The device sits low in the ring, with its source bus 0.5 um above the ring's bottom side, because LU.2 and LU.3 hold every diffusion within 15 um of a tap and the centre of a 40 um ring is 20 um from all four sides. The generator refuses a device that does not fit its ring or reaches past that distance.

.. list-table::
   :header-rows: 1

   * - Cell
     - W x L per finger
     - Fingers
     - Ring, inner side
     - Ports
   * - ``mos_n_s``, ``mos_p_s``
     - 0.42 x 0.5 um, the smallest device
     - 1
     - 10 um
     - d, g, s, and vss or vdd
   * - ``mos_n_m``, ``mos_p_m``
     - 2 x 1 um
     - 4
     - 20 um
     - d, g, s, and vss or vdd
   * - ``mos_n_l``, ``mos_p_l``
     - 10 x 4 um
     - 8
     - 40 um
     - d, g, s, and vss or vdd

These six cells are signed off by ``signoff run signoff/primitives.toml`` in place of the ring cells, whose LVS signoff cannot judge because a ring holds no device. LVS thus matches the device generator and the rings at all three ring sizes.

Guard rings
-----------

``regsyn.guard.draw_ring`` draws a closed tap ring 0.29 um wide around an opening, with contacts, li1 and met1 along all four sides. A p+ ring sits in the substrate and is tied to vss. An n+ ring sits in n-well and is tied to vdd. The ring cells alone are still built at three sizes, and ``make check-layout`` checks that each is closed.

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

``regsyn.primitives.mirror.mirror`` draws a 1:N mirror, on one diffusion strip or folded into rows. The fingers come in pairs that share a drain. One dummy finger sits at each end of every strip, with its gate and both diffusions on the rail, which is the net of the diffusion it shares. Both devices share one centroid, and that centroid is the cell's centre in x and in y.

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

One strip
~~~~~~~~~

With ``rows=1``, the default, the pairs of the input device A and the output device B are placed mirror-symmetric about the centre of the strip. The gates of A and B share one li1 strap above the strip, which A's drains tie to. A's drains run up in met1 to the in bus in met2 above the strap, and B's drains run down to the out bus below the dummy contacts. The buses stand the same distance from the strip, so that the strip lies at the cell's centre. The sources run down in met1 to the ring, under the out bus.

The six mirrors of the primitive library are all 1:1 on one strip, with two finger pairs a side.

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

Folded rows
~~~~~~~~~~~

With ``rows`` above one, each row holds one finger pair, so rows is the number of pairs of both devices, pairs x (1 + N). Every row is a strip of its own that ends in a rail dummy at both ends. The rows are ordered so that the row centroids of A and B both fall on the middle row. Of the orders that do, ``row_pattern`` takes the one whose mean square row index differs least between the devices, so that a curved gradient cancels too, and then the one that gives each device its share of the two edge rows. For four pairs a side at 1:1 that order is A B B A B A A B, which gives A the bottom row and B the top row. The edge rows face the ring rather than another row, and no dummy row stands beyond them, so whatever that costs falls on both devices alike.

Rows face each other in twos across one shared li1 gate strap, and the next two face these across shared dummy contacts, so that a row costs its W plus one contact gap. Each A drain reaches its strap in li1. A met2 spine over the first active finger ties the straps together and carries the in port, and a second met2 spine over the drains ties B's drains and carries the out port. The row ends, with the dummies and the sources beside them, join the ring through a met1 plate on each side. The fingers need an L of at least 0.65 um to leave room for the spines, and the generator refuses shorter ones.

Reference mirror
~~~~~~~~~~~~~~~~

``mirror_ref`` is the neuron's 1:1 reference mirror at 1 uA. It has four finger pairs a side of 0.6 x 19.4 um folded into eight rows, with dummies of L 1 um. A dummy gives the end finger the same poly neighbour and the same diffusion beyond its source as the finger beside it. Its own length does not matter to that, and a dummy of the full 19.4 um would add 37 um to every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - outline with the ring
     - 44.20 x 11.08 um, 489.7 um2, aspect 3.99 to 1
     - ``signoff run signoff/neuron.toml`` (``mirror_ref.area_um2``)
   * - ``mirror_sigma``, 40 samples at tt, extracted with RC
     - 0.621 % (limit 1 %, design target 0.7 %)
     - ``signoff run signoff/neuron.toml``
   * - sigma over 200 samples of another draw, extracted with RC
     - 0.704 %
     - ``signoff sim signoff/neuron.toml mirror --samples 200 --seed 7``

In strong inversion, sigma(dI/I) of a mirror falls about as 1/L and depends little on the width, so L sets the matching and the width mostly sets the area. The plan asks for at most 500 um2 and an aspect of at most 4 to 1. Eight rows of 0.6 um fingers make the cell 11.08 um tall, and 4 to 1 then allows a width of 44.3 um, which holds two fingers of 19.4 um and the two short dummies. ``python3 studies/mirror_ref_length.py`` compares the candidates over 200 samples at tt on the schematic netlist:

.. list-table::
   :header-rows: 1

   * - W x L per finger
     - Fingers a side
     - Rows
     - Outline
     - Area
     - Aspect
     - error_pct without mismatch
     - sigma over 200 samples
   * - 0.65 x 20.0 um
     - 4
     - 1
     - 205.14 x 4.04 um
     - 829 um2
     - 50.8
     - 0.229 %
     - 0.806 %
   * - 0.42 x 16.6 um
     - 8
     - 8
     - 38.60 x 9.64 um
     - 372 um2
     - 4.0
     - 0.360 %
     - 0.898 %
   * - 0.5 x 17.8 um
     - 8
     - 8
     - 41.00 x 10.28 um
     - 421 um2
     - 4.0
     - 0.329 %
     - 0.853 %
   * - 0.55 x 18.6 um
     - 8
     - 8
     - 42.60 x 10.68 um
     - 455 um2
     - 4.0
     - 0.314 %
     - 0.823 %
   * - 0.6 x 19.4 um
     - 8
     - 8
     - 44.20 x 11.08 um
     - 490 um2
     - 4.0
     - 0.302 %
     - 0.794 %
   * - 0.65 x 20.0 um
     - 8
     - 8
     - 45.40 x 11.48 um
     - 521 um2
     - 4.0
     - 0.295 %
     - 0.774 %
   * - 0.42 x 20.0 um
     - 8
     - 8
     - 45.40 x 9.64 um
     - 438 um2
     - 4.7
     - 0.309 %
     - 0.748 %

The first row is the single strip of 845 um2 that ``mirror_ref`` was before, whose 203 um edge would have put a gradient along 200 um into the neuron. The chosen 0.6 x 19.4 um fingers match it within the uncertainty of the estimate in a 4 to 1 outline under 500 um2. The design target of 0.7 % is not held with margin. The 40-sample sign-off row reads 0.621 %, but the 200-sample draw of the extracted cell reads 0.704 %, and the schematic netlist 0.794 %. A 200-sample sigma is itself uncertain by about 5 %, so the cell sits at the target, and 20 to 30 % inside the 1 % limit. Longer fingers would need a wider cell, past 4 to 1 or past 500 um2.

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
     - 81.6 um2
     - within 0.1 %
     - 9.29 %
   * - ``mirror_n_m``
     - 177.5 um2
     - within 0.1 %
     - 4.09 %
   * - ``mirror_n_l``
     - 336.8 um2
     - within 0.1 %
     - 2.33 %
   * - ``mirror_p_s``
     - 89.0 um2
     - within 0.1 %
     - 9.31 %
   * - ``mirror_p_m``
     - 190.8 um2
     - within 0.1 %
     - 4.60 %
   * - ``mirror_p_l``
     - 354.6 um2
     - within 0.1 %
     - 3.40 %

These mirrors run at a W/L of 2 to 5.7, so at 1 uA they sit near weak inversion, where gm/Id is high and the current mismatch is large. For a 1 uA bias mirror with sigma(dI/I) under 1 %, draw long narrow fingers in strong inversion, as ``mirror_ref`` does.

Layout check
------------

``make check-layout`` reads each cell's GDS with klayout.db. It fails, naming the strip and its cell, when a device's diffusion is not inside a closed tap ring of the right type: p+ outside n-well for an nfet, n+ in n-well for a pfet. In a matched primitive it also fails when a strip does not end, at both ends, in a gate whose poly and both neighbouring diffusions are on one net. LVS drops such a shorted dummy, so LVS cannot see a missing one. A ring cell fails when its ring is not closed.

Rules for blocks not built yet
------------------------------

The second review of the plan found two cases for blocks that come later. Their rules are kept here until the blocks exist.

* The neuron drives its spike pin from an inverter pair inside the cell, fed by the reset signal (comparator OR one-shot), and not from the comparator's 0.1 uA second stage. The neuron states the largest load on spike, and every neuron bench places that load on spike.
* The DAC's PMOS bias branch takes 1 uA from the 1:1 reference mirror into ten unit diodes matched with the array, not a single 100 nA diode. The row ``dac_lsb_spread`` in ``signoff/neuron.toml`` holds the spread of the LSB between neurons.
