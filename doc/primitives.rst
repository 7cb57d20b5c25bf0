Primitives
==========

regsyn draws every matched cell from a small set of primitives. Each primitive is a Python function that takes sizes and returns a cell with its layout, its netlist and its port list. This guide covers the thick-oxide device rows, the single device, the guard rings, the interdigitated mirror, the differential pair, the weighted unit array and the MIM capacitor, which are built in this release.

Devices
-------

``regsyn.devices.draw_row`` draws one diffusion strip of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers. Neighbouring fingers share their diffusion. Each diffusion region carries a column of contacts with li1 and met1 over it. Active fingers are contacted above the strip and dummies below it, or the other way round when the row is flipped. A finger may carry its own L, which the folded mirror and the unit array use for short dummies. An active finger may also be contacted one band further out, so that two gate straps run side by side on one side of a strip, as in the differential pair. The strip carries nsdm or psdm, and an nfet strip also carries hvntm. The caller draws the well, the hvi marker and the ring around the whole device.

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

A size may also leave the ring out, ``ring=None``, and take a ring drawn close around the device, as the comparator's second stage does. These six cells are signed off by ``signoff run signoff/primitives.toml`` in place of the ring cells, whose LVS signoff cannot judge because a ring holds no device. LVS thus matches the device generator and the rings at all three ring sizes.

Guard rings
-----------

``regsyn.guard.draw_ring`` draws a closed tap ring 0.29 um wide around an opening, with contacts, li1 and met1 along all four sides. A p+ ring sits in the substrate and is tied to vss. An n+ ring sits in n-well and is tied to vdd. The ring's implant extends 0.125 um past both edges of the tap, as nsd.5b and psd.5b of the kit's periphery rules ask. The ring cells alone are still built at three sizes, and ``make check-layout`` checks that each is closed.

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

Rows face each other in twos across one shared li1 gate strap, and the next two face these across shared dummy contacts, so that a row costs its W plus one contact gap. Each A drain reaches its strap in li1. A met2 spine over the first active finger ties the straps together and carries the in port, and a second met2 spine over the drains ties B's drains and carries the out port. The row ends, with the dummies and the sources beside them, join the ring through a met1 plate on each side. The fingers need an L of at least 0.75 um to leave room for the spines, and the generator refuses shorter ones.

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

Differential pair
-----------------

``regsyn.primitives.diffpair.diffpair`` draws a common-centroid pair in two rows, A B B A over B A A B, where A is the inp device, B the inn device, and each letter is a pair of fingers that share a drain. Each device has two pairs in each row, and their centroids fall on the cell's centre in x and y. Every row ends on the tail diffusion, in a dummy whose gate and both diffusions are on the tail, because a dummy tied to the rail would short the tail to it (design review, finding 4).

The gates are contacted on the rows' outer sides, inn in the band next to the strip and inp one band further out. The two inp straps meet in a met1 jumper left of the rows, and the two inn straps in one right of them. Between the rows runs a channel of five met2 buses, outp, outn, tail, outp, outn from the lower row up, each 0.37 um wide so that a via2 lands anywhere along it. Each drain reaches the bus of its net nearest its own row, so that the lower and upper row's drains at one column never meet, and a met1 jumper over an outer finger joins the two buses of each drain. The tail columns cross the channel and tie both rows' tails to the tail bus. One ring of the well's type surrounds both rows.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - inp, inn
     - met1
     - gates of A and B
   * - outp, outn
     - met2
     - drains of A and B
   * - tail
     - met2
     - common source
   * - vss or vdd
     - met1 on the ring
     - body

Each device has eight fingers of W x L. Area is the outline with the ring, from ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - W x L per finger
     - WL a side
     - Area
   * - ``diffpair_n_s``, ``diffpair_p_s``
     - 1 x 1 um
     - 8 um2
     - 118.4 and 126.6 um2
   * - ``diffpair_n_m``, ``diffpair_p_m``
     - 2 x 2 um
     - 32 um2
     - 245.0 and 257.7 um2
   * - ``diffpair_n_l``, ``diffpair_p_l``
     - 4 x 4 um
     - 128 um2
     - 618.4 and 639.8 um2

``benches/diffpair_offset.sp`` puts 0.3 uA into each pair's tail, as the comparator does, holds both drains at one voltage, sweeps the differential input 150 mV either way about a common mode of 1.5 V (n) or 1.2 V (p), and prints the input at which both drain currents are equal. Without mismatch the extracted pairs read within 1e-7 mV at every corner, because the layout is symmetric. The sigma rows are stretch rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Offset sigma, 40 samples
     - Offset sigma, 200 samples
     - Hand value
   * - ``diffpair_n_s``
     - 4.02 mV
     - 4.33 mV
     - 4.10 mV
   * - ``diffpair_n_m``
     - 2.43 mV
     - 2.10 mV
     - 2.05 mV
   * - ``diffpair_n_l``
     - 0.79 mV
     - 1.00 mV
     - 1.03 mV
   * - ``diffpair_p_s``
     - 7.50 mV
     - 6.38 mV
     - 6.00 mV
   * - ``diffpair_p_m``
     - 3.00 mV
     - 2.76 mV
     - 3.00 mV
   * - ``diffpair_p_l``
     - 1.45 mV
     - 1.49 mV
     - 1.50 mV

The 40-sample column comes from ``signoff run signoff/primitives.toml`` and the 200-sample column from ``signoff sim signoff/primitives.toml diffpair_offset unit_array --corner tt --samples 200``, both on the extracted cells at tt. The kit varies only the threshold, by its coefficient (8.2 mV um for the nfet and 12 mV um for the pfet) over sqrt(W L) of each device, so the hand value of the offset sigma is sqrt(2) times that coefficient over sqrt(WL a side). ``tests/test_pair_and_array_benches.py`` checks the bench's figure on ideal pairs with a known offset of either sign.

Unit array
----------

``regsyn.primitives.unit_array.unit_array`` draws the weight DAC's 25 PMOS current sources: 15 weighted units in groups of 1, 2, 4 and 8, and ten bias units. Each unit is one finger, and each sits alone in a row of its own, between a short dummy on vdd at its source and a short dummy on its drain net at its drain. So no two units share a diffusion, the unit of 1 is isolated by dummy sites of its own, and every strip ends in a dummy on the net of the diffusion it shares (design review, finding 18). Every row is the same strip moved up by one pitch, so every unit is drawn alike and has the same neighbours. A dummy row drawn like the unit rows runs along the bottom and the top, the row-end dummies form a dummy column on each side, and an n-well ring surrounds the whole.

The unit of 1 takes the middle row. Every other group takes rows in pairs at equal distance above and below it, so every group's gate centroid lies on the cell's centre in x and y, to the 5 nm grid. Of the ways to share the distances among the groups, the one drawn gives every group the mean square distance closest to that of all rows, so that a curved gradient also cancels as far as it can. From the middle outward the rows hold 1, 8, bias, 4, 8, bias, bias, 2, bias, 8, 4, 8, bias.

Unit gates are contacted above their rows and dummies below, so that across every gap between rows one row's contact faces the other's poly end. The gate, bias, d3, d2, d1 and d0 spines, each 0.37 um wide for a via2, run in met2 over the unit fingers, and each row's drain runs in met1 along its row to the spine of its group. vdd reaches the sources and the left dummies through a met1 plate on the left. The cell uses li1, met1 and met2 alone, so the neuron's MIM can lie over it on met3.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - gate
     - met2
     - gates of all 25 units
   * - d0, d1, d2, d3
     - met2
     - drains of the groups of 1, 2, 4 and 8
   * - bias
     - met2
     - drains of the ten bias units
   * - vdd
     - met1 on the ring
     - sources and well

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit W x L
     - Area
   * - ``unit_array_s``
     - 0.5 x 4 um
     - 354.9 um2 (9.40 x 37.76 um)
   * - ``unit_array_m``
     - 0.75 x 13.3 um
     - 832.3 um2 (18.70 x 44.51 um)
   * - ``unit_array_l``
     - 1 x 20 um
     - 1302.0 um2 (25.40 x 51.26 um)

``regsyn.primitives.unit_array.unit_column`` draws the same rows for any list of units and drain nets, and the comparator uses it for its four PMOS sources on vbp. ``unit_array_m`` is the neuron's. The plan's line for the DAC is 1400 um2 with its switches and cascodes, so they have about 570 um2 left beside this array.

``benches/unit_array.sp`` puts 1 uA into the ten bias units as diodes with their drains on the gate, holds every group's drain at the diode voltage, and prints each group's current against its number of units times 100 nA. Without mismatch every group reads within 1e-4 % at every corner. The row ``unit_array_m_d0_sigma``, one unit against the ten bias units, is binding at 3 %, the unit sigma that the plan's DNL budget takes (design review, finding 12). The other sigma rows are stretch rows.

.. list-table::
   :header-rows: 1

   * - Group
     - s, 40 / 200 samples / hand
     - m, 40 / 200 samples / hand
     - l, 40 / 200 samples / hand
   * - d0, 1 unit
     - 7.99 / 8.17 / 7.63 %
     - 2.37 / 2.32 / 2.27 %
     - 1.39 / 1.61 / 1.50 %
   * - d1, 2 units
     - 5.62 / 5.59 / 5.64 %
     - 1.79 / 1.89 / 1.67 %
     - 1.11 / 1.18 / 1.11 %
   * - d2, 4 units
     - 5.00 / 3.98 / 4.31 %
     - 1.49 / 1.32 / 1.28 %
     - 0.81 / 0.86 / 0.85 %
   * - d3, 8 units
     - 3.58 / 3.78 / 3.45 %
     - 1.19 / 1.15 / 1.02 %
     - 0.75 / 0.73 / 0.68 %

The runs are those named for the pair. The hand value is the unit sigma times sqrt(1/k + 1/10) for a group of k units against the mean of the ten bias units. The unit sigma is gm/Id times the pfet's 12 mV um over sqrt(W L), with gm/Id at 100 nA from ``studies/unit_gm_over_id.sp``: 8.57, 5.68 and 5.34 per volt, so 7.27, 2.16 and 1.43 % for s, m and l. ``unit_array_m``'s unit thus sits at about 2.2 %, inside the plan's 3 %, because its gm/Id is 5.7 and not the 7 the plan assumed.

MIM capacitor
-------------

``regsyn.primitives.mim.mim`` draws one square sky130_fd_pr__cap_mim_m3_1 plate: a met3 bottom plate 0.14 um larger than the capm top plate, reached by a met3 tab below, and a 3 x 3 via3 array at the top edge of the capm under a met4 tab above. The generator sizes each plate from the kit's sw_cap_mim_ca and sw_cap_mim_dw, which it reads from the kit's capacitor parameter files, so that C = ca (W + dw)(L + dw) reaches the target at tt on the 5 nm grid. The netlist line puts the top plate first.

Met4 covers only the via array and the tab, not the plate. Magic counts met4 over met3 at 84 aF/um2 even where the capm shields them, so a met4 plate over all of the capm extracts 4 % high. The boundary stands 0.6 um outside the met3, half of capm.2b, so that two cells placed side by side keep their bottom plates apart.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - top
     - met4
     - capm top plate, first in the netlist
   * - bottom
     - met3
     - bottom plate

.. list-table::
   :header-rows: 1

   * - Cell
     - Plate side
     - C at tt
     - Area
   * - ``mim_s``
     - 15.665 um
     - 0.5002 pF
     - 328.2 um2
   * - ``mim_m``
     - 22.215 um
     - 1.0004 pF
     - 608.8 um2
   * - ``mim_l``
     - 31.475 um
     - 2.0003 pF
     - 1151.9 um2

``benches/mim.sp`` charges each top plate at 1 uA with its bottom plate on ground and takes the capacitance from the time between 0.2 and 0.8 V. It compares that with the hand value that the deck computes from the drawn side and the kit's own sw_cap_mim_ca and sw_cap_mim_dw at the corner being run, which are high at ss_cold and low at ff_hot. The binding rows ``mim_s_capacitance`` to ``mim_l_capacitance`` hold the difference within 1 %. ``tests/test_mim.py`` checks the ss_cold value of ``mim_m`` against a hand calculation from the kit's numbers, and the bench on ideal capacitors 1 % high and low.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``mim_s``
     - ``mim_m``
     - ``mim_l``
   * - tt
     - 0.5008 pF, +0.12 %
     - 1.0010 pF, +0.06 %
     - 2.0009 pF, +0.03 %
   * - ss_cold
     - 0.5651 pF, +0.11 %
     - 1.1255 pF, +0.05 %
     - 2.2443 pF, +0.03 %
   * - ff_hot
     - 0.4405 pF, +0.14 %
     - 0.8834 pF, +0.07 %
     - 1.7702 pF, +0.03 %

The figures come from ``signoff run signoff/primitives.toml`` on the extracted cells.

Layout check
------------

``make check-layout`` reads each cell's GDS with klayout.db. It fails, naming the strip and its cell, when a device's diffusion is not inside a closed tap ring of the right type: p+ outside n-well for an nfet, n+ in n-well for a pfet. In a matched primitive it also fails when a strip does not end, at both ends, in a gate whose poly and both neighbouring diffusions are on one net. LVS drops such a shorted dummy, so LVS cannot see a missing one. A ring cell fails when its ring is not closed, and a MIM cell, which holds no diffusion, has nothing for the check to judge.

The check also holds every diffusion and tap to its implant, in every cell. It fails, saying implant enclosure short, when nsdm or psdm encloses its diffusion or tap by less than 0.125 um, and saying implant missing when a diffusion or tap lies in neither implant. These are nsd.5a, nsd.5b, psd.5a and psd.5b of the kit's periphery rules. An edge where the diffusion butts one of the other doping is exempt, as those rules allow. The kit's KLayout deck as installed here, which the drc check of ``signoff run`` runs, has no such rule, so this check holds it. The finding gives the least enclosure, where it is and how many edges fall short.

Once every strip of a matched primitive passes, the check also groups the primitive's gates by drain net. It takes the source to be the one net that every gate's diffusions touch, and each gate's other net as its drain. It fails, saying centroid broken, when the gate-area centroids of two groups lie more than 5 nm apart in x or in y, one step of the drawing grid. The nets are named by the port labels.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - What ``make check-layout`` says
   * - ``guard_ring_removed``
     - every ringed cell loses its tap ring
     - tap ring missing
   * - ``dummy_removed``
     - each primitive mirror loses the dummy at the start of its strip
     - end dummy missing
   * - ``dummy_removed_diffpair``
     - the upper row of each pair loses its right end dummy
     - end dummy missing
   * - ``centroid_broken``
     - in each unit array, the MSB unit above the middle row swaps places with the bias unit above it, which moves the MSB group's centroid by one eighth of a row pitch
     - centroid broken
   * - ``ring_implant_short``
     - the implant of every tap ring is drawn 40 nm too far in, so that it encloses the tap's outer edge by 0.085 um
     - implant enclosure short

LEF view
--------

``make lef`` writes ``build/lef/CELL.lef`` for every cell with Magic's ``lef write CELL.lef -hide`` on the cell's GDS. The LEF shows each pin's shapes and covers the rest of every routing layer that the cell uses with one obstruction.

Magic 8.3.629 can die by a segmentation fault in ``lef write -hide`` on the three MIM cells. Runs of that command alone at 7edb2fe, as the build's writer runs it, crashed as the table shows, and a clean clone of 7edb2fe with an empty HOME on 2 cores failed in ``make lef`` three times in a row. Runs that did not crash wrote the same LEF each time.

.. list-table::
   :header-rows: 1

   * - Cell
     - Crashed runs
   * - ``mim_s``
     - 5 of 20
   * - ``mim_m``
     - 3 of 12
   * - ``mim_l``
     - 1 of 8
   * - ``refractory``
     - 0 of 12
   * - ``synapse``, ``comparator``, ``tap_ring_s``
     - 0 of 8 each
   * - ``mim_s`` without ``-hide``
     - 0 of 8

The cause is in ``lefWriteMacro``. For ``-hide`` it loops over the layers that get an obstruction and, for each, sets only the x bounds of a local rectangle before it searches the layer's plane for paint. On a plane with no paint the y bounds keep whatever the stack held. The rectangle is then clipped to the cell and painted into the cover, and valgrind reports jumps on uninitialised values in ``GeoClip`` and ``DBMergeNMTiles0`` there. Only the first layer of the loop, nwell on the well plane, can meet this, because each later layer takes the clipped y bounds of the one before it. A MIM cell has no paint on the well plane, while every cell with a tap ring has some. Under gdb on the build machine the y bounds of nwell in ``mim_s`` and ``mim_m`` read 0 and 32767, which paint nothing. Other stack contents give other values, so whether Magic crashes depends on the environment and the machine. On the build machine 100 runs of ``mim_s`` with an empty HOME, and 12 runs of each MIM cell through the build's writer, crashed none.

The build therefore runs Magic again when, and only when, Magic dies by a signal, up to five attempts for a cell, and prints each crash with the cell, the signal and the attempt. It fails when all five attempts crash, naming the cell and the signal. Any other failure, a non-zero exit or an exit 0 that wrote no LEF, fails at once. ``build/magic/CELL_lef.out`` keeps Magic's output of every attempt. Five clean-clone runs of ``.ci/run`` at fdadf62 with an empty HOME, one on 2 cores and four on 6, met no crash, so none of them needed a second attempt, and their LEFs were the same files as before the change. Only paint on the well plane would give those bounds a value, and such paint would add an nwell obstruction to the MIM cell's LEF, so the build retries rather than changes the cell.

``tests/test_lef_writer.py`` runs the writer against stand-ins for Magic in ``tests/cases/magic_stand_ins/``, one that crashes twice and then writes, one that always crashes, one that exits 1 and one that exits 0 with no LEF.

Rules for blocks not built yet
------------------------------

The second review of the plan found two cases for blocks that come later. Their rules are kept here until the blocks exist.

* The neuron drives its spike pin from the inverter pair in the cell ``refractory``, fed by the reset signal (comparator OR one-shot), and not from the comparator's 0.1 uA second stage (``doc/refractory.rst``). The neuron states the largest load on spike, 200 fF, and every neuron bench places that load on spike.
* The DAC's PMOS bias branch takes 1 uA from the 1:1 reference mirror into ten unit diodes matched with the array, not a single 100 nA diode. The row ``dac_lsb_spread`` in ``signoff/neuron.toml`` holds the spread of the LSB between neurons.
