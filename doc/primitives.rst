Primitives
==========

Every primitive is a gdstk function that returns a ``Primitive``: the cell, its ports (name, metal layer and
position) and the netlist lines of its devices. Shapes are snapped to the 0.005 um grid, and the rule values come from
``abelock.layout.rules``, where each stands beside its rule name. Every transistor is thick oxide (hvi over all of
it), and NMOS diffusion is covered by hvntm.

Thick-oxide fingers
-------------------

``fet(kind, w, l, fingers=1, gate="top", name=None, nets=None, prefix="M")`` draws ``fingers`` gates side by side on
one diffusion. Source and drain regions alternate from the left, starting with a source, and each is shared by the two
fingers beside it. Metal-1 straps join the sources in a bus below the diffusion and the drains in a bus above it.
Poly bars join the gates at the top, the bottom or both, with one or more contacts over every finger, and a metal-1
pad at the left carries the gate. With contacts at both ends, a metal-1 rail joins the two pads.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - kind
     - ``"n"`` for sky130_fd_pr__nfet_g5v0d10v5, ``"p"`` for sky130_fd_pr__pfet_g5v0d10v5
   * - w, l
     - width and length of one finger in um, at least 0.42 and 0.5 (the models' least sizes)
   * - fingers
     - number of gates on the diffusion
   * - gate
     - ``"top"``, ``"bottom"`` or ``"both"``, where the gate contacts are placed
   * - nets
     - net names for D, G, S and B in the netlist lines
   * - prefix
     - instance prefix; the fingers are numbered from 1

.. list-table::
   :header-rows: 1

   * - port
     - place
   * - D
     - middle of the drain bus
   * - S
     - middle of the source bus
   * - G
     - gate pad left of the diffusion

The netlist has one ``X`` line for each finger, all with the same drain, gate, source and body. A PFET carries its
own n-well with the difftap.17 enclosure, and its body tap is placed by the cell that uses it.

The drawn values are the following. The diffusion contact lies 0.06 um from the gate (licon.11 asks 0.055 um), so the
finger pitch is l + 0.29 um and the diffusion ends 0.29 um past the outer gates (poly.7). Gate contacts keep licon.14
(0.19 um) from n+ diffusion and licon.9 with psd.5a (0.235 um) from p+ diffusion, and npc encloses them by 0.1 um.

Tap bars and guard rings
------------------------

``tap_bar(kind, length, rows=1)`` draws a straight p+ or n+ tap with its contacts, li1 and metal 1, and for n+ its
n-well. The test cells use it as the body tap of a lone device.

``guard_ring(kind, inner_width, inner_height, rows=1, well="filled")`` draws a tap ring around a hole whose lower left
corner is the cell's origin. Tap, li1 and metal 1 each form one closed loop, with a row of licons and a row of mcons
along every side. The rows along the bottom and top run from one inner corner of the hole to the other. The columns on
the left and right start 0.12 um (licon) and 0.13 um (mcon) above and below them, so that licon.2 and ct.2 hold
across the corner. An n+ ring lies in an n-well that fills the hole (``well="filled"``, for PMOS) or follows the ring
(``well="ring"``).

``deep_nwell_ring(inner_width, inner_height, rows=1)`` is an n+ ring in an n-well ring that overlaps the edge of a
deep n-well, reaching 0.4 um outside it (nwell.5a) and 1.03 um inside (nwell.7). The p-well in its hole is isolated
and needs a p+ ring of its own. ``deep_nwell_clearance()`` gives the least distance from the hole's edge to that
ring. It is set by difftap.20, which asks 0.43 um from the thick-oxide n-well to a p+ tap. Because the n-well ring
reaches 0.81 um into the hole, the clearance is 1.24 um, well above the 0.76 um from the n+ tap that Magic checks.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - kind
     - ``"p"`` or ``"n"``
   * - inner_width, inner_height
     - size of the hole in um
   * - rows
     - licon rows across the ring; the tap is 0.29 um wide for one row and 0.63 um for two
   * - well
     - n-well of an n+ ring, ``"filled"`` or ``"ring"``

Every ring cell is named ``guardring_KIND_WxH_ROWS``, and the ring of a pair or a mirror ``guardring_KIND_CELL``,
where KIND is ``p``, ``n`` or ``dnw``. The guard-ring check finds rings by the prefix and reads the ring's kind from
the name.

Common-centroid pair
--------------------

``common_centroid_pair(kind, w, l, fingers, style="ABBA", dummies=1, nets=None)`` draws two equal devices, A and
B, with a common source. Every finger of a row sits on one diffusion, and each drain region is shared by two fingers
of the same device, so the sources lie between the devices. The style sets the order of the fingers.

.. list-table::
   :header-rows: 1

   * - style
     - fingers per device
     - rows
   * - ABBA
     - 1
     - AB (the smallest pair, with no common centroid)
   * - ABBA
     - 4, 8, 12 ...
     - A\ :sup:`n/2` B\ :sup:`n` A\ :sup:`n/2` in one row (AABBBBAA for four)
   * - ABAB
     - 2
     - AB over BA
   * - ABAB
     - 4, 8, 12 ...
     - AABB... over BBAA...

Other counts are refused, because with shared drains they leave A and B with unequal drain regions. ``drain_balance``
gives the finger counts of each device's drain regions, and the pair refuses a row where they differ.

Each end of every row carries ``dummies`` dummy fingers on the same diffusion (at least one). Their gates are
contacted at both ends and joined on metal 1 to the outer regions, which are bridged to the guard ring, so every
dummy gate sits on the rail. The innermost dummy's other region is the neighbouring active region, and the netlist
lists it as a device from that region to the rail, which is off.

Gates of A are contacted above the row and gates of B below it, one contact on each finger, each with its own
mcon, metal-1 pad and via1 to a metal-2 gate track. Above the row run the tracks of S and DA, below it those of S and
DB. Mirrored top to bottom with A and B exchanged, the wiring maps onto itself, and every track spans the same length.
Where a net has more than one track (S always, and every net of a two-row pair), metal-3 columns join the tracks at
both ends. The test ``test_both_devices_of_a_pair_carry_the_same_wiring`` extracts the nets of every pair test cell
with KLayout and requires equal areas of poly, contacts, li1, metal 1 to 3 and vias on DA and DB and on GA and GB.

The whole pair lies in a guard ring, p+ for NMOS and n+ in an n-well that fills the hole for PMOS. The ring is the
body and the rail (port B). The pair's cell is named ``ccpair_...``, which the dummy-finger check looks for.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - DA, DB
     - metal 2
     - drains
   * - GA, GB
     - metal 2
     - gates
   * - S
     - metal 2
     - common source
   * - B
     - metal 1
     - ring, body and dummy rail

Ratioed pair
------------

``ratioed_pair(kind, w, l, counts, nets=None, dummies=1)`` draws two devices, A with ``counts[0]`` fingers and B with
``counts[1]``, each with a drain, gate and source of its own (nets DA, GA, SA, DB, GB, SB and the rail B). The gates
may share a net, and a source or drain may be the rail. ``ratio_pattern`` orders the fingers in one row that reads
the same from both ends, so A and B have their centroid at its centre. Each half takes up to two fingers of each
device in turn from the end inward, the larger device first, and the device with an odd count has one finger in the
middle. A 1:4 pair is B B A B B. Two odd counts are refused, because no such row is symmetric.

Where two neighbouring devices share no net, the diffusion is kept whole by dummy fingers between them, so every
active finger has a gate on both sides. One dummy is enough where one side is on the rail. Otherwise two are placed
with a rail region between them, so every dummy runs from one region to the rail and no two signal nets are joined by
an off device. Both places of a mirrored pair of breaks get the larger number. The row carries ``dummies`` dummy
fingers at each end as well, and the cell is named ``ccpair_...``, so the dummy-finger check judges it as a pair.

Gates of A are contacted above the row and gates of B below it. Above run the tracks of A's source and drain and below
those of B, and on the side of each device with a terminal on the rail a metal-1 rail bus is the outermost track. The
ports are the nets of the tracks on metal 2 and the rail on the ring's metal 1.

The beta multiplier's K = 4 pair (``pair_n1to4``) is an NFET pair of w 2 um and l 4 um with A the diode (drain and
gate bn, source VSS) and B the K = 4 device (drain BP, gate bn, source br). Its one diffusion holds a dummy, B B,
two dummies, A, two dummies, B B and a dummy.

Cascoded mirror
---------------

``cascoded_mirror(kind, w, l, lc, outputs=(1,), reference=1, wc=None, dummies=1, nets=None, rows=1)`` draws a
reference branch of ``reference`` units and one output branch for each ratio in ``outputs``, with
``reference * ratio`` units. A unit is two fingers that share a drain. The mirror row (length l) holds all units on
one diffusion with their sources on the rail. Above it, the cascode row (length lc, width wc, by default w) repeats
the same order, broken into one diffusion for each run of a branch, because the cascode sources differ from branch to
branch.

``mirror_pattern`` places the units about the centre: each branch puts half its units on either side, in turn, and
the one branch with an odd count sits in the middle. A 1:4 mirror with one reference unit is O O R O O (in units),
a 1:1 mirror with two reference units is R O O R. Two branches with odd counts are refused.

With ``rows`` set to an odd number above one, ``mirror_rows`` shares the units over that many pairs of a mirror row
and its cascode row, stacked from the bottom. Every branch gets its whole share in every pair, what is left over goes
one unit each to the pairs nearest the middle, above and below alike, and an odd unit goes to the middle pair. Each
row is ordered by ``mirror_pattern``, so every branch has its centroid at the centre of the middle pair in x and y. A
row carries tracks only for the branches it holds, and every pair is spaced as the tallest one, so the pairs keep one
pitch. The tail mirror of the preamplifier (``mirror_n1to12x2``, 1:12:12 over three pairs) holds 4 + 4 units of the
outputs in the outer pairs and 1 + 4 + 4 with the reference in the middle pair. An even ``rows`` or a pair left
without units is refused. Every net keeps one name over all pairs, so the middle node of a branch is one net, as in a
single pair.

The reference's cascode drain is the input (IN) and is joined to the mirror gates by metal-3 columns, which makes the
low-voltage cascode: the mirror devices keep equal drain voltages as long as VC holds the cascodes in saturation.
The cascode gates have their own track (VC). Mirror gates are contacted below the mirror row and cascode gates above
the cascode row. The rail is a metal-1 bus under the mirror row, tied to the guard ring, which is the body. Every row
has ``dummies`` dummy fingers at each end, tied as in the pair.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - IN
     - metal 2
     - reference input, mirror gates
   * - VC
     - metal 2
     - cascode gates
   * - OUT1, OUT2 ...
     - metal 2
     - outputs
   * - B
     - metal 1
     - rail, ring and body

Unit MIM array
--------------

``mim_array(w, l, assignment, capacitors, dummies=1, shield="SHIELD", name=None, edge=None)`` draws a grid of
sky130_fd_pr__cap_mim_m3_1 units of w by l um. The map holds one string for each row, top row first, with one
character for each unit, and ``capacitors`` names the capacitor, top net and bottom net of each character. Several
capacitors may share a top net with bottom plates of their own, as C_in and C_th share the summing node. A "." in the
map is a dummy unit. A ring of dummy units surrounds the map, and every dummy has both plates on the shield net.

Each unit is a capm plate (89/44), which is the top plate, over a metal-3 bottom plate of its own. The bottom plate
encloses the capm by 0.14 um and reaches 0.405 um past its right edge. There a via2 takes it down to a metal-2 line
under its row. Each bottom net has one line in every row that holds it, and the lines leave the array to the left,
under the side ring, onto one metal-3 trunk for each net. The bottom plates face the substrate and shield the top
plates from the lines.

Every top plate reaches a metal-4 strap over its column through a column of via3. A column may hold two runs of top
nets at most. The strap of the upper run leaves upward and that of the lower run downward, each onto a metal-3 bus of
its net between the dummy units and the side ring. The buses pass under the side ring to the right, and a metal-2
jumper outside the ring joins the upper and lower bus of a net that has both. Wires of two different top nets are
placed 1 um apart to keep the coupling between summing nodes low.

The shield is a metal-5 plate over the whole array and a metal-4 ring, 1.3 um wide, that closes its sides. A row of
via4 joins the two around the ring. Each dummy has a metal-4 pad with via3 to both of its plates and via4 to the
shield plate.

Magic keeps a capm 1.34 um from the metal 3 of any other plate or wire, so the units repeat every w + 1.745 um along x
and l + 1.48 um along y (4.745 um by 4.48 um for a 3 um unit). Matching is set by the total capm area and not by the
size of a unit. The kit's mismatch model gives one unit a standard deviation of 2.8 % divided by the square root of its
area in um2, which is 0.94 % for a 3 um unit.

A dummy's pad carries via4 over the column of via3 that contacts its top plate. Magic cannot stack via4 on a MIM
contact and reads the via4 in its place, so of that column it keeps only the parts between the via4 cuts. A dummy
whose length falls in one of the bands 1.18 to 2.075 um, 3.28 to 3.675 um, 4.88 to 5.275 um, 6.48 to 6.875 um and so
on (every 1.6 um) keeps no part of 0.32 um or more, and Magic's drc or lvs fails it. The array refuses every dummy
length in those bands, the unit's l wherever the array has dummies and the edge in the top and bottom rows.

The netlist has one line for each unit, dummies included, with the top plate first, for example
``XCIN_1 SUM IN sky130_fd_pr__cap_mim_m3_1 W=3 L=3`` and ``XDUMMY_1 SHIELD SHIELD sky130_fd_pr__cap_mim_m3_1 W=3 L=3``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - w, l
     - size of one capm in um, at least 1.48 by 1.18 so that a dummy's pad and the strap over it fit side by side
   * - assignment
     - rows of the map, top row first, one character for each unit, "." for a dummy
   * - capacitors
     - character to (capacitor name, top net, bottom net); a row holds up to six bottom nets for l = 3
   * - dummies
     - width of the dummy ring in units
   * - edge
     - width across the ring of the ring's dummies, which are then edge by l in the side columns, w by edge in the
       top and bottom rows and edge by edge at the corners; None draws them as whole units
   * - shield
     - net of the shield and of both plates of every dummy
   * - name
     - cell name, by default ``mimarray_WxL_RxC``

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - each top net
     - metal 3
     - end of its bus right of the side ring
   * - each bottom net
     - metal 3
     - middle of its trunk left of the side ring
   * - shield
     - metal 4
     - middle of the left side of the ring

``common_centroid(rows, columns, ratio, symbols="AB")`` returns a map of two capacitors in the given ratio. The units
of the smaller capacitor are placed in pairs mirrored through the centre of the map, each pair as far as possible from
those already placed, so that the centroids of both capacitors lie at the centre. The map is refused when the counts
cannot be mirrored.

``symmetric_map(rows, columns, counts)`` does the same for two capacitors of any unit counts, such as the
comparator's C_th and C_in. A capacitor of odd count takes the centre place where the map has one, and otherwise its
odd unit sits next to the centre with a dummy in the mirrored place. The sizing script reads it for the comparator's
summing-node map.

The shield may be one of the bottom nets (a timer capacitor on ground, for example): that net's trunk is then joined
to the side ring by a metal-4 strap and via3, and the net has the one port of the shield. A top net may not be the
shield.

Every array cell is named with the prefix ``mimarray_``, and the MIM-shield check finds arrays by that prefix.

Poly resistor
-------------

``xhigh_resistor(length, nets=None)`` draws one straight sky130_fd_pr__res_xhigh_po_0p35: poly 0.35 um wide, with a
0.19 by 2.0 um head contact at each end and the body between the heads' inner edges marked by poly.res (66/13),
whose length Magic extracts as L. urpm (79/20) covers the poly 0.2 um beyond it and at least 1.27 um wide, npc covers
it, and p+ implant fills the hole of a p+ guard ring that keeps poly.9 from the poly. The ring is the body terminal
(BODY); A and B are metal-2 pads over the heads. The netlist line is the one ``Netlist.resistor`` writes, with the
drawn L. A body off the grid, shorter than the kit draws, or not a number is refused. Magic extracted
``l=34.28`` for the bias resistor, the schematic's L; signoff's lvs compares L (a 10 % error failed) but not the body
terminal.

Rules used
----------

.. list-table::
   :header-rows: 1

   * - rule
     - value (um)
     - where
   * - difftap.15b
     - 0.37
     - n+ diffusion to p+ tap, p+ diffusion to n+ tap
   * - difftap.17, difftap.19
     - 0.33
     - n-well enclosure of p+ diffusion and of n+ tap
   * - difftap.20
     - 0.43
     - thick-oxide n-well to a p+ tap (Magic checks 0.76 from the n+ tap)
   * - poly.7, poly.8
     - 0.25, 0.13
     - diffusion and poly past the gate
   * - poly.4
     - 0.075
     - poly to a tap
   * - licon.1, licon.2
     - 0.17, 0.17
     - contact size and spacing
   * - licon.5c, licon.7, licon.8a
     - 0.06, 0.12, 0.08
     - diffusion, tap and poly enclosure of a contact in one direction
   * - licon.11
     - 0.055
     - diffusion contact to gate
   * - licon.14, licon.9 with psd.5a
     - 0.19, 0.235
     - poly contact to n+ and p+ diffusion
   * - licon.15, licon.4
     - 0.1, 0.09
     - npc enclosure of a poly contact, npc to a diffusion contact
   * - li.1, li.3, li.5, li.6
     - 0.17, 0.17, 0.08, 0.0561 um2
     - li1 width, spacing, enclosure of licon, area
   * - ct.1, ct.2
     - 0.17, 0.19
     - mcon size and spacing
   * - m1.1, m1.2, m1.4, m1.5, m1.6
     - 0.14, 0.14, 0.03, 0.06, 0.083 um2
     - metal-1 width, spacing, enclosure of mcon, area
   * - via.1a, via.2, via.4a, via.5a
     - 0.15, 0.17, 0.055, 0.085
     - via1 size and spacing, metal-1 enclosure all round and on two adjacent sides
   * - m2.1, m2.2, m2.4, m2.5
     - 0.14, 0.14, 0.055, 0.085
     - metal-2 width and spacing, enclosure of via1
   * - nsd.5a, psd.5a
     - 0.125
     - implant enclosure of diffusion and tap
   * - hvntm.3
     - 0.185
     - hvntm over n+ diffusion; hvi is drawn with the same margin
   * - nwell.5a, nwell.7
     - 0.4, 1.03
     - n-well ring outside and inside the deep n-well edge
   * - capm.1, capm.2a
     - 1.0, 0.84
     - capm width and spacing
   * - capm.2b
     - 1.2
     - between bottom plates, taken as the capm grown by 0.14 um
   * - capm.3, capm.4, capm.5
     - 0.14
     - metal-3 enclosure of capm, capm enclosure of via3, capm to via3
   * - capm.8
     - 0.14
     - via2 to capm, as Magic checks it (0.1 um from its via2 contact, which is the cut grown by 0.04 um)
   * - capm.11
     - 1.34
     - capm to the metal 3 of any other plate or wire, as Magic checks it (the KLayout deck asks 0.5 um)
   * - via2.1a, via2.2, via2.4, via2.5, m3.4
     - 0.2, 0.2, 0.04, 0.085, 0.065
     - via2 size and spacing, metal-2 enclosure (0.085 on two adjacent sides), metal-3 enclosure
   * - via3.1, via3.2, via3.4, via3.5, m4.3
     - 0.2, 0.2, 0.06, 0.09, 0.065
     - via3 size and spacing, metal-3 enclosure (0.09 on two adjacent sides), metal-4 enclosure
   * - m3.1, m3.2, m3.3cd, m4.1, m4.2, m4.5ab
     - 0.3, 0.3, 0.4
     - metal-3 and metal-4 width and spacing, 0.4 next to metal wider than 3 um
   * - via4.1, via4.2, via4.4, m5.3
     - 0.8, 0.8, 0.19, 0.31
     - via4 size and spacing, metal-4 and metal-5 enclosure
   * - m5.1, m5.2, m5.4
     - 1.6, 1.6, 4.0 um2
     - metal-5 width, spacing and area

Magic merges via4 cuts that lie exactly 0.8 um apart into one contact, and reports a spacing error where the cuts are
out of line. The ring therefore keeps 0.52 um from the dummy pads, and the via4 columns of its sides start 0.1 um
further from the corners.

Test cells
----------

Each test cell is a signoff cell with its own taps and every port labelled on metal 1. A lone device has a tap bar
under its source bus, which is its body. The ring cells use the ring as the body.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area (um2)
   * - nfet_min
     - NFET, w 0.42, l 0.5, one finger, gate contact at the top
     - 4.264
   * - nfet_fingers
     - NFET, w 1, l 0.5, four fingers, gate contacts at both ends
     - 12.243
   * - nfet_long
     - NFET, w 1, l 4, one finger, gate contact at the bottom
     - 15.187
   * - pfet_min
     - PFET, w 0.42, l 0.5, one finger, gate contact at the top
     - 5.292
   * - pfet_fingers
     - PFET, w 1, l 0.5, four fingers, gate contacts at both ends
     - 13.723
   * - pfet_long
     - PFET, w 1, l 4, one finger, gate contact at the bottom
     - 16.830
   * - nfet_pring
     - NFET, w 1, l 0.5, two fingers, in a p+ ring of one contact row
     - 11.803
   * - pfet_nring
     - PFET, w 1, l 0.5, two fingers, in an n+ ring of two contact rows in n-well
     - 19.427
   * - nfet_dnwring
     - NFET, w 1, l 0.5, two fingers, in a p+ ring inside a deep n-well ring
     - 46.107
   * - pair_n1
     - NFET pair, w 1, l 0.5, one finger each (AB), one dummy at each end, the smallest pair
     - 30.776
   * - pair_n4
     - NFET pair, w 2, l 1, four fingers each (AABBBBAA), one dummy at each end
     - 94.862
   * - pair_p4
     - PFET pair, w 2, l 1, four fingers each (AABB over BBAA), two dummies at each end
     - 211.91
   * - mirror_n1to1
     - NFET mirror, w 1, l 2, cascodes l 1, two reference units and two output units (R O O R)
     - 239.03
   * - mirror_n1to4
     - NFET mirror, w 1, l 2, cascodes l 1, one reference unit and four output units (O O R O O)
     - 277.46
   * - mirror_p1to4
     - PFET mirror, w 2, l 2, cascodes l 1, one reference unit and four output units
     - 362.29
   * - pair_n1to4
     - the ratioed NFET pair of the beta multiplier, w 2, l 4, one finger against four
     - 298.54
   * - mirror_n1to12x2
     - the preamplifier tail mirror, NFET, w 1, l 4, cascodes l 1, 1:12:12 over three pairs of rows
     - 2,583.4
   * - res_xhigh
     - the bias resistor, one 0.35 um xhigh_po of 34.28 um in a p+ ring
     - 91.191

The FET and ring cells have the ports D, G, S and B, and nfet_dnwring adds W for the deep n-well ring. The pairs and
mirrors have the ports of their primitive, labelled on the metal that carries them. Every cell passed drc (Magic's
full rules and the KLayout deck), lvs and pex. The areas are signoff's ``CELL.area_um2`` figures in the run of
``signoff run signoff/window.toml`` made by ``bash .ci/run`` on a clean clone of commit ac9501e (the FET and ring
cells), of commit 2a0f029 (the pairs and mirrors) and of commit f55d7f2 (pair_n1to4, mirror_n1to12x2 and res_xhigh).

The extracted mirror_n1to4 is simulated at tt by ``tests/test_mirror_ratio.py``, with 0.4 uA into IN, VC at 1.2 V and
OUT1 at 1.65 V. In the same run the output carried 4.0032 times the input against the four units drawn, IN sat at
0.859 V, and the two cascode sources were 3.25 mV apart. The test allows 1 % on the ratio and 10 mV between the
sources.

MIM test cells
~~~~~~~~~~~~~~

mim_2x2 and mim_8x8 use 3 um units and one ring of whole dummy units, and mim_edge uses 9 um units in a ring of
3 um dummies. All three are signoff cells with ``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area (um2)
   * - mim_2x2
     - map AB over BA, CA (TOPA over BOTA) and CB (TOPB over BOTB) of two units each, so that both top nets leave
       each column, one upward and one downward
     - 663.83
   * - mim_8x8
     - CTH of 16 units and CIN of 48 units in the ratio 1:3, common-centroid with two CTH units in every row and
       column, sharing the top net SUM over the bottom nets TH and IN
     - 2555.2
   * - mim_edge
     - CTH of 2 units and CIN of 4 units of 9 um in two rows of three, common-centroid, in a ring of 3 um dummies
     - 1582.1

The map of mim_8x8 is the following, with T for CTH and I for CIN. The ten by ten units with the dummies span 45.7 um
by 43.3 um of capm, the shield 49.9 um by 48.8 um, and the trunks and bus ends outside the shield bring the cell to
52.3 um by 48.8 um. ::

    TIIIIIIT
    IIITITII
    ITIITIII
    IITIIITI
    ITIIITII
    IIITIITI
    IITITIII
    TIIIIIIT

The three cells passed drc (Magic's full rules and the KLayout deck), lvs and pex, and passed the MIM-shield check.
The areas are signoff's ``CELL.area_um2`` figures in the run of ``signoff run signoff/window.toml`` made by
``bash .ci/run`` on a clean clone of commit 2a0f029 (mim_2x2, mim_8x8) and of commit e3311bd (mim_edge).

The hand figure of n units is n (camimc w l + 2 cpmimc (w + l)) with the kit's typical camimc of 2.0 fF/um2 and
cpmimc of 0.19 fF/um, which is 20.280 fF for one 3 um unit. The extracted figures come from ngspice (one thread) on
the netlist that ``signoff extract signoff/window.toml CELL`` writes, with the kit's MIM model and typical r+c
parameters. Each bottom net in turn carries 1 V AC at 1 MHz with every other port held at AC ground, and the current in
the top net's source gives the capacitance between the two nets. The figures were printed by the extracted-capacitance
test (``pytest tests/test_mim_capacitance.py``) in the same run.

.. list-table::
   :header-rows: 1

   * - cell
     - capacitor
     - units
     - extracted (fF)
     - per unit (fF)
     - hand (fF)
     - difference
   * - kit model alone
     - one unit
     - 1
     - 19.962
     - 19.962
     - 20.280
     - -1.57 %
   * - mim_2x2
     - CA
     - 2
     - 40.63
     - 20.313
     - 40.56
     - +0.16 %
   * - mim_2x2
     - CB
     - 2
     - 40.62
     - 20.311
     - 40.56
     - +0.15 %
   * - mim_8x8
     - CTH
     - 16
     - 326.14
     - 20.384
     - 324.48
     - +0.51 %
   * - mim_8x8
     - CIN
     - 48
     - 977.73
     - 20.369
     - 973.44
     - +0.44 %

The model alone is 1.6 % below the hand figure because it narrows each side by 0.025 um (m3_dw). The extracted wiring
adds about 0.4 fF a unit between the two nets, so the arrays come out 0.2 % to 0.5 % above the hand figure. The test allows 3 %, so a capacitor with half or twice
its units fails. The extracted ratio CTH/CIN is 0.33357 against 0.33333 drawn (+0.071 %), and CA/CB is 1.00008.

A capacitor is reciprocal, so a swapped plate leaves the capacitance between the two nets unchanged. It shows
instead in the extracted devices, whose first terminal would be the bottom net. The test compares every extracted
device's top net, bottom net, w and l with the drawn map and fails on any difference, and lvs compares the top plate
first as well.

Layout checks
-------------

Guard-ring check
~~~~~~~~~~~~~~~~

``python -m abelock.checks.guard_ring FILE...`` (``make check-layout``) passes a ring when its tap, li1 and metal-1
each merge to one polygon with one hole around the ring's hole, and when along every side, between the two inner
corners, no stretch longer than 0.6 um lacks a licon (inside tap and li1) or an mcon (inside li1 and metal 1). The
implant must cover the whole tap loop, psdm for a p+ ring and nsdm for an n+ ring, and so must the n-well of an n+
ring. A bare part of the tap is reported with the sides it lies on, or as a corner. The check prints one line for each
ring and fails a file that is missing, unreadable or holds no ring, and a ring whose name gives no kind.

``python -m abelock.checks.kit_deck FILE...``, also run by ``make check-layout`` on every built GDS, runs the
front-end rules of the kit's sky130A.lydrc alone, with its back-end and off-grid groups switched off, because the
sign-off's drc judges those. The sign-off's KLayout deck (sky130A_mr.drc) holds no hvdifftap rule, and Magic's rules
lack hvdifftap.20 in its full form, so this deck stands in for it. The gap is listed in
signoff/pending as a 'tool:' row. The capm section of sky130A.lydrc checks capm.2b, capm.3, capm.4, capm.5, capm.8
and capm.11 against metal 2, via2 and via, whereas the MIM's bottom plate is metal 3 and its contacts are via3. The check
leaves these six rules out and prints each one it left out, because sky130A_mr.drc and Magic check them on the right
layers.

Two selections of the deck are corrected before it runs. The deck takes the heads of a poly resistor as the poly
under rpm, which leaves the heads of the xhigh_po resistor (under urpm) to licon.1. Heads are selected under rpm or
urpm instead, and their 0.19 by 2.0 um contacts are judged by licon.1b/c, licon.2b, licon.2c and licon.2d. The deck
also applies licon.7, a tap enclosure rule, to every licon and fails a head contact that lies in no tap. licon.7 is
judged on every licon that touches a tap. The check fails when the deck no longer holds the text that any of its
edits replaces.

Dummy-finger check
~~~~~~~~~~~~~~~~~~

``python -m abelock.checks.dummy_fingers FILE...`` (``make check-layout``) checks each cell whose name starts with
``ccpair_``. The pair's rail is the net of the tap of the guard-ring cell (``guardring_*``) inside it. Nets are traced
through poly, licon, li1, mcon, metal 1 to metal 3 and the tap, and not through diffusion. Each diffusion polygon that
carries gates is a row, and rows are numbered from the bottom. From each end of a row, the fingers whose gates are on
the rail are counted inward. A pair passes when each end holds at least one such dummy and all ends of all its rows
hold the same number. The layout does not record the ``dummies`` parameter, so one dummy at each end is enough, but a
pair drawn with two that keeps only one at some end fails.

When the outer finger of an end is not a dummy, the report names the row and the end and says whether the gate floats
(it reaches no tap, source or drain region, other gate or metal 2) or lies on another net. A gate that shares its net
with other gates belongs to an active device at the end of the row, which means that the dummy is missing. A pair
without a guard ring, a ring without a tap or with its tap on more than one net, a file without a pair cell, and a
missing or unreadable file fail.

MIM-shield check
~~~~~~~~~~~~~~~~

``python -m abelock.checks.mim_shield FILE...`` (``make check-layout``) passes an array when its metal 5 merges to one
piece, reaches the metal-4 ring through at least one via4 on the ring itself, and no part of any capm lies outside
it. The ring is the metal-4 loop whose opening holds every unit. The dummy pads' via4 also reach the shield, but they
do not tie it to the ring, so they do not count. It prints one line
for each array, with the number of pieces or the units that lie under an opening, and fails a file that is missing,
unreadable or holds no array.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - intact shield
     - pass
   * - 0.5 um hole over the middle of one unit
     - fail, opening over 1 unit
   * - 0.5 um slot across the whole shield between two rows of units
     - fail, shield is in 2 pieces
   * - every via4 removed
     - fail, shield has no via4 down to the metal-4 ring
   * - the ring's via4 removed, the dummy pads' kept
     - fail, shield has no via4 down to the metal-4 ring
   * - the metal-4 ring removed, every via4 kept
     - fail, no metal-4 ring around the units
   * - hole whose edge meets a capm edge
     - pass
   * - the same hole moved 0.005 um over the capm
     - fail, opening over 1 unit
   * - missing file, random bytes, a file cut in half
     - fail
   * - a file with metal 5 and no array cell
     - fail
