Reference layout
================

The reference cell, gaibias_reference, holds the NMOS half of the beta-multiplier reference. It contains M1 and M2 (K = 4) with their cascodes, the resistor R, the two cascode-bias diodes mbn1 and mbn2 with their resistors rbn1 and rbn2, and the enable inverter with the power-down clamps on vbn and vbnc. The PMOS mirror (M3, M4) and the cascode-bias sources sit in the trim block's array, and vbp and vbpc leave this cell as drains only. Its schematic is ``netlist/gaibias_reference.spice``, typed out by ``scripts/mirror_netlists.py``. ``layout/gaibias_reference.tcl`` draws it in Magic from the kit's nfet_01v8, pfet_01v8 and res_high_po generators and writes ``build/layout/gaibias_reference.gds``.

.. image:: reference_layout.png

The image is made by ``layout/render.py`` from that GDS. The array of 48 units fills the left, and the cascode row and the enable logic lie above it at the top left. The resistors stand at the right, the four wide segments of R and its dummies first, then the fourteen narrow segments of rbn1, rbn2 and their dummies.

Placement
---------

Every unit of M1 and M2 is one 6 um by 6 um finger of nfet_01v8 on its own diffusion, at a pitch of 7.08 um along a row and 8.01 um between rows. The rows are counted from the bottom, and M1 is 1, M2 is 2 and D a dummy.

=============================  ===================================
row                            units from left to right
=============================  ===================================
0                              D D D D D D D D D D D D
1                              D 2 2 2 2 1 1 2 2 2 2 D
2                              D 2 2 2 2 1 1 2 2 2 2 D
3                              D D D D D D D D D D D D
cascodes (4 by 1.2 um)         D 2 2 1 1 1 1 2 2 mbn1 mbn2 D
=============================  ===================================

M1's four units stand at the centre of the array and M2's sixteen around them, and both devices share the array's centre. The script computes both centroids from the pattern and stops with an error if either lies off the centre. Every unit has its source on the left. The 28 dummies form a ring around the 20 active units. In the cascode row the four M1 cascodes stand in the middle and M2's four cascodes two on each side. The two groups share a centre as well, although the script checks only the array's. mbn1 and mbn2 sit at the right end, on the side of their resistors. Every dummy is one finger with its gate, source and drain on the tie strip below it (vss), and LVS drops it.

R is two res_high_po segments 2.85 um wide and 29.17 um long in series, between two dummy segments of the same size. rbn1 and rbn2 are six segments each, 0.69 um wide and 29.07 um long, side by side (rbn1 on the left) between two narrow dummy segments. Each segment is shortened for the head that it adds, so that a chain keeps the resistance of one resistor (59.6 um for R, 180 um for rbn1 and rbn2). Metal1 joins the heads of neighbouring segments, at the bottom and the top in turn. Every dummy segment has both heads tied to the substrate ring. The segment counts and lengths are set at the top of the script. If you change them, change the segment constants of ``scripts/mirror_netlists.py`` with them, or LVS will fail.

Routing
-------

A metal1 strap above rows 1 and 2 joins the vbn gates of columns 1 to 10. Each row carries three metal3 tracks over its units, nr (M2's sources), n2 (M2's drains) and n1 (M1's drains), at 1.2, 3.0 and 4.8 um above the row's bottom. M1's sources run down in metal1 to the tie strip below the row. Three metal2 lines over the left dummy column take n1, n2 and vbn from both rows up to the cascode row, each with a via on every track that it joins. The two vbn straps reach the vbn line through short metal2 links. The nr tracks of both rows run right over the right dummy column and the vertical tie strip to the first segment of R, where a metal2 line takes them up to its top head. The far end of R, at the top of its second segment, is tied to the ring (vss).

The cascode row has five metal3 tracks at 0.7 um (n1), 1.5 um (n2), 2.7 um (vbn), 3.5 um (vbp) and 5.3 um (vbnc) above its bottom. The M1 cascode drains land on the vbn track, which makes M1 a diode through its cascode, and the M2 cascode drains land on the vbp track. A metal1 strap over the cascode gates carries vbnc from the first M2 cascode to mbn2, and mbn1's drain joins it in metal1 as a diode. mbn1's source (sbn1) and mbn2's source (sbn2) leave on their own metal3 tracks, at the heights of the n1 and n2 tracks but separate from them, and run right to the top head of the first segment of rbn1 and rbn2. The sbn2 track runs above the tops of the resistors and drops on metal2 to a via on the head, while sbn1 lands on its head through a stacked via.

The vbn and vbnc tracks continue right to the drains of their clamps. The clamps and the inverter's nfet stand in the cascode row, right of its last dummy, with their sources on the row's tie strip. A metal1 bus over the clamp gates and a metal2 line join them to both inverter drains (enb). The inverter's pfet has its own small n-well with a tie strip on vdd, which is the only place where vdd enters the cell. A metal1 strap joins both inverter gates (en).

vbn, vbp, vbnc and vbpc leave on metal2 lines straight up to the top edge. vbn leaves from the rightmost M1 cascode drain, vbp from the rightmost M2 cascode drain, vbnc from the strap above mbn1, and vbpc from mbn2's drain. A vss tie ring surrounds the cell, with a tie strip under each of array rows 1 to 3 and under the cascode row, and a vertical strip between the array and the resistors. Row 0 ties to the ring itself.

The script labels n1, n2 and nr on row 1's tracks, at the left end, so that benches can probe them. It runs Magic's full DRC after it writes the GDS and prints the error count (0 on this revision), but it writes the GDS even when that count is not zero. Only signoff's DRC fails on such errors.

Ports
-----

The ports are labelled in the schematic's order (vdd, vss, en, vbn, vbp, vbnc, vbpc). Each top-edge pin is 0.36 um wide, and x is measured from the lower left corner of the first array unit, 1.125 um inside the cell's left edge.

=======  =====  ============================================================
port     metal  place
=======  =====  ============================================================
vdd      met2   top edge, x = 44.47 um, above the inverter's pfet
vss      met1   the substrate tie ring, labelled at its lower left corner
en       met2   top edge, x = 42.76 um, above the inverter's nfet
vbn      met2   top edge, x = 22.395 um, above the rightmost M1 cascode
vbp      met2   top edge, x = 26.955 um, above the rightmost M2 cascode
vbnc     met2   top edge, x = 28.49 um, above mbn1
vbpc     met2   top edge, x = 31.515 um, above mbn2
=======  =====  ============================================================

Results
-------

The figures come from ``signoff run signoff/gaibias_reference.toml -j 2`` on 2026-12-26, on revision ``8d2dc20``, on the extracted netlist with wiring capacitance (212.7 fF in all). That run ended SIGNOFF PASS. The size is the cell's bounding box, which includes 0.125 um of p implant around the tie ring (the ring's outer edge measures 117.9 um by 39.04 um).

==========================================  ===========  ============================================
check                                       limit        result
==========================================  ===========  ============================================
size                                                     118.15 um by 39.29 um (4642.1 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        48 devices and 7 ports match
branch error, typical                       0.5%         0% (9.995803 uA in both netlists)
branch error, slow_cold                     0.5%         0% (7.019163 uA in both netlists)
branch error, fast_hot                      0.5%         0% (15.33013 uA in both netlists)
==========================================  ===========  ============================================

The branch error is the deviation of M2's branch current in the extracted cell from that in the schematic. ``benches/reference_cell.py`` runs ``benches/reference_cell.sp`` on each netlist in turn. The deck closes the loop with an ideal PMOS mirror, which feeds the branch current into vbn and a quarter of it into vbnc, holds vbp 0.8 V and vbpc 0.95 V below the supply, and reads the branch current at vbp. It prints no figure unless the branch carries 2 to 30 uA, mbn2 at least 0.5 uA and vbn at least 0.3 V. The two netlists give the same current to the seven digits printed, because the extracted devices carry the schematic's sizes and junction areas and the wiring capacitance has no effect on a dc operating point. The row therefore catches a changed device, connection or segment length, and not the wiring.

The wiring capacitance below is read from ``build/signoff/gaibias_reference/netlists/gaibias_reference.spice``, the same run's extracted netlist. Each total sums every capacitor that touches the net.

=======  ============  ===========
net      total         to vss
=======  ============  ===========
vbn      103.2 fF      55.5 fF
vbnc     15.85 fF      7.12 fF
vbp      7.30 fF       1.21 fF
vbpc     1.45 fF       0.71 fF
en       1.81 fF       1.00 fF
=======  ============  ===========

vbn's wiring capacitance is small beside the gate capacitance of M1 and M2, whose 20 units have 720 um2 of gate. The run did not extract wire resistance (the configuration asks for capacitance only), ran no antenna or density rules and simulated no mismatch. The whole circuit (``signoff run signoff/gaibias.toml``), which lists this layout, was not run for these figures.

Rebuilding
----------

``make layout-gaibias_reference`` runs the Magic script alone, and ``python3 layout/render.py gaibias_reference`` renders the image. ``signoff extract signoff/gaibias_reference.toml gaibias_reference`` writes the extracted netlist to ``build/extracted/gaibias_reference.spice``. The pitches, the track heights and the join positions are set at the top of ``layout/gaibias_reference.tcl``.
