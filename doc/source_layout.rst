Source array layout
===================

The source array, gaibias_source, holds the eight PMOS cascode current sources, their replica, the triode copy and gate device that set the cascode gate, and the enable logic with its two power-down clamps. Its schematic is ``netlist/gaibias_source.spice``. ``layout/gaibias_source.tcl`` draws it in Magic from the kit's pfet_01v8, pfet_01v8_lvt and nfet_01v8 generators and writes ``build/layout/gaibias_source.gds``.

.. image:: source_layout.png

The image is made by ``layout/render.py`` from that GDS. The two tall rows at the bottom are the source bottoms, the short row above them holds the cascodes, the enable logic is at the right of the cascodes, and the output tracks run along the top.

Placement
---------

Every bottom is split into two-finger units of the schematic's 18 um finger, and every cascode into two-finger units of its 9 um finger, each unit on its own diffusion. Devices 0 to 7 are the sources and R is the replica, whose two fingers are split into one-finger units.

===========================  ====================================================================
row                          units from left to right
===========================  ====================================================================
1, bottoms (18 by 3 um)      dummy, 0 1 2 3 R 4 5 6 7, triode copy, dummy
2, bottoms (18 by 3 um)      dummy, 7 6 5 4 R 3 2 1 0, triode copy, dummy
3, cascodes (9 by 1 um)      dummy, 0 1 2 3 R 4 5 6 7 7 6 5 4 R 3 2 1 0, dummy, gate device
===========================  ====================================================================

Each source has one bottom unit in each bottom row, mirrored about the middle of the row, and the replica's two fingers stand in the middle of both rows, so all nine share one centroid. The cascode row repeats both orders side by side. The triode copy (24 um in the schematic) is split into two 12 um fingers, one at the end of each bottom row and aligned to the row's gate strap, and signoff's LVS adds their widths. Every dummy is one finger with its gate, source and drain on vdd, and LVS drops it.

Routing
-------

vbiasp and vcasp follow vdd and carry the full supply ripple, while the outputs are held by their loads, so any capacitance between a gate net and an output injects the ripple straight into that output's current at high frequency. The routing therefore keeps both gate nets over the n-well and away from the output tracks.

A metal1 strap over each bottom row joins the vbiasp gates of the bottoms, the replica and the copy. A metal2 line between the gate device and the clamps joins both straps, and the replica cascodes' drains and the vbiasp clamp drop onto row 2's strap. vbiasp leaves on metal2 over the right dummy, level with that strap, and it never rises above the cascode row.

The vcasp strap runs over the top of the cascode gates and continues in metal2 over the right dummy, the gate device and the clamps to the right edge. A vdd plate on metal3 covers that metal2 run, and a vdd shield on metal2 covers the strap itself.

The bottom drains and the cascode sources meet on metal3 tracks over row 2 (nb0 to nb7, nrb and ncopy). Each cascode drain takes a via at the top of its finger and jumps over the strap and its shield on metal3, then climbs on metal2 to its output track. The eight output tracks run on metal3 to the right edge above a vdd strip that covers the cascode row. They lie outside the n-well, behind a vss tie strip with its own metal3 shield. The well and every vdd shield carry the supply ripple just as the gate nets do, so the outputs must face vss.

The script checks every metal2 shape against the others and stops without writing the GDS if two nets come closer than the spacing rule.

An n-well covers the array and the logic's pfets, with a vdd tie ring around it and a tie strip under each row. The top of the ring is the strip over the cascode row. The ring leaves a notch at the right, where the two nfets of the enable inverters sit on the substrate with their own vss tie strip, and the well closes over the notch above them.

Ports
-----

==============  =====  ==================================================
port            metal  place
==============  =====  ==================================================
vdd             met1   the n-well tie ring
vss             met1   the substrate tie strip in the notch, right edge
en              met2   right edge, in the notch above the logic
vbiasp          met2   right edge, level with row 2's strap
vcasp           met2   right edge, level with the vcasp strap
src0 to src7    met3   right edge, one track each above the vss strip
==============  =====  ==================================================

Results
-------

The figures come from ``signoff run signoff/gaibias_source.toml`` on 2026-12-26, run by ``make test`` on revision ``ed15098``, on the extracted netlist with wiring capacitance (996.4 fF in all).

==========================================  ===========  ============================================
check                                       limit        result
==========================================  ===========  ============================================
size                                                     84.0 um by 59.99 um (5039.2 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        26 devices and 13 ports match
copy error, 0 V to vdd - 0.4 V, typical     1%           0.099%
copy error, slow_cold                       1%           0.099%
copy error, fast_hot                        1%           0.165%
==========================================  ===========  ============================================

The copy error is the largest deviation of a source's current from twice the replica's, with every source swept from 0 V to 0.4 V below the supply. ``benches/source_copy.sp`` draws 5 uA out of vbiasp and 2.5 uA out of vcasp, the core's two feeds, each from a current sink with 50 MOhm to ground, and holds en high through 1 kOhm. Before the sweep the bench checks that every source carries 5 to 20 uA at 0.6 V, and it prints no figure otherwise. The error is largest at the top of the sweep, where the sources lose headroom (0.098% low at typical and 0.164% at fast_hot), and it is 0.03 to 0.05% high at 0 V (the same decks with both ends printed). With the first drawing's 0.5 um cascodes the error was 0.262% at typical and 0.324% at slow_cold.

Gate net coupling
-----------------

The capacitances below are read from ``build/extracted/gaibias_source.spice``, written by ``signoff extract signoff/gaibias_source.toml gaibias_source`` on 2026-12-26 on revision ``ed15098``. Capacitance from vbiasp or vcasp to vdd, the n-well, nb0 to nb7, nrb or ncopy does no harm, because those nets follow vdd as well. Capacitance from vbiasp or vcasp to vss takes ripple out of the replica's current.

=========================  ================  ================
coupling                   vbiasp            vcasp
=========================  ================  ================
to each of src0 to src7    0.007 fF at most  2.15 to 2.17 fF
to en                      0.011 fF          0.09 fF
to vss                     1.79 fF           2.88 fF
=========================  ================  ================

Note that most of each output's coupling to vcasp belongs to the cascodes themselves. Every drain contact column stands 0.06 um from the gates on both sides, four edges per source, and no routing can remove it. With the first drawing's 0.5 um cascodes this part was about 1.28 fF of 1.45 fF, and the vias and jumpers at the tops of the drains, which the 1 um cascodes leave as they were, about 0.17 fF. The vss strip adds about 0.5 fF to vcasp's capacitance to vss. It is kept because it shields src0 from the vdd plate, which matters more to the outputs' supply rejection.

The outputs' supply rejection on the whole circuit comes from ``signoff run signoff/gaibias.toml`` of 2026-12-26, run by ``make test`` on revision ``ed15098``, with the core and the source array extracted and 5 fF estimated on each feed net between them. No row reads these figures. The ranges cover src0 to src7, in %/V.

==========  ================  ================  ================
corner      src_psr_1mhz      src_psr_10mhz     src_psr_peak
==========  ================  ================  ================
typical     2.34 to 2.38      12.44 to 12.70    95.3 to 99.7
slow_cold   4.32 to 4.38      19.08 to 19.46    142.9 to 149.5
fast_hot    1.34 to 1.36      8.06 to 8.22      60.0 to 62.7
==========  ================  ================  ================

With the first drawing's 0.5 um cascodes the same run on revision ``e56b3b4`` gave 2.99 to 3.03, 5.51 to 5.56 and 1.70 to 1.72 %/V at 1 MHz, and peaks of 112.6 to 175.8 %/V. An earlier run of the psr bench on the same day (``signoff sim signoff/gaibias.toml psr --corner typical,slow_cold,fast_hot -j 2``) gave 3.88 to 3.91, 6.68 to 6.73 and 2.31 to 2.33 %/V at 1 MHz with that array, on a branch whose core still took the feed and gate-branch drains out on metal3 tracks beside its output tracks (see Core layout). Above a few megahertz the figures are set by the cascodes' own drain junctions in the n-well and their gate-drain capacitance to vcasp, both of which follow vdd (see the design notes, section "Source array").

Rebuilding
----------

``make layout`` runs both Magic scripts and renders both images. ``signoff extract signoff/gaibias_source.toml gaibias_source`` matches the layout in seconds and writes ``build/extracted/gaibias_source.spice``. The positions of the rows, tracks and logic are set at the top of ``layout/gaibias_source.tcl`` and in its logic section. If you move them, the metal2 check tells you where a route comes too close to another net.
