Source array layout
===================

The source array, gaibias_source, holds the eight PMOS cascode current sources, their replica, the triode copy and gate device that set the cascode gate, and the enable logic with its two power-down clamps. Its schematic is ``netlist/gaibias_source.spice``. ``layout/gaibias_source.tcl`` draws it in Magic from the kit's pfet_01v8, pfet_01v8_lvt and nfet_01v8 generators and writes ``build/layout/gaibias_source.gds``.

.. image:: source_layout.png

The image is made by ``layout/render.py`` from that GDS. The two tall rows at the bottom are the source bottoms, the short row above them holds the cascodes, and the enable logic is at the top right.

Placement
---------

Every bottom is split into two-finger units of the schematic's 18 um finger, and every cascode into two-finger units of its 9 um finger, each unit on its own diffusion. Devices 0 to 7 are the sources and R is the replica, whose two fingers are split into one-finger units.

===========================  ====================================================================
row                          units from left to right
===========================  ====================================================================
1, bottoms (18 by 3 um)      dummy, 0 1 2 3 R 4 5 6 7, triode copy, dummy
2, bottoms (18 by 3 um)      dummy, 7 6 5 4 R 3 2 1 0, triode copy, dummy
3, cascodes (9 by 0.5 um)    dummy, 0 1 2 3 R 4 5 6 7 7 6 5 4 R 3 2 1 0, dummy, gate device
===========================  ====================================================================

Each source has one bottom unit in each bottom row, mirrored about the middle of the row, and the replica's two fingers stand in the middle of both rows, so all nine share one centroid. The cascode row repeats both orders side by side. The triode copy (24 um in the schematic) is split into two 12 um fingers, one at the end of each bottom row and aligned to the row's gate strap, and signoff's LVS adds their widths. Every dummy is one finger with its gate, source and drain on vdd, and LVS drops it.

A metal1 strap over each bottom row joins the vbiasp gates of the bottoms, the replica and the copy, and a metal2 line between the gate device and the clamps joins both straps to the vbiasp track. The vcasp strap runs over the cascode gates and continues in metal2 over the right dummy to the gate device and the right edge. The bottom drains and the cascode sources meet on metal3 tracks over row 2 (nb0 to nb7, nrb and ncopy). The cascode drains leave on metal3 tracks over row 3, one for each source, and the replica cascode's drain closes vbiasp on a track of its own. The script checks every metal2 shape against the others and stops without writing the GDS if two nets come closer than the spacing rule.

An n-well covers the array and the logic's pfets, with a vdd tie ring around it and a tie strip under each row. The ring leaves a notch at the top right, where the two nfets of the enable inverters sit on the substrate with their own vss tie strip.

Ports
-----

==============  =====  ==================================================
port            metal  place
==============  =====  ==================================================
vdd             met1   the n-well tie ring
vss             met1   the substrate tie strip in the notch, right edge
en              met2   right edge, above the logic
vbiasp          met3   right edge, the track above the source tracks
vcasp           met2   right edge, level with the vcasp strap
src0 to src7    met3   right edge, one track each over the cascode row
==============  =====  ==================================================

Results
-------

The figures come from ``signoff run signoff/gaibias_source.toml`` on the extracted netlist with wiring capacitance (918.9 fF in all).

==========================================  ===========  ============================================
check                                       limit        result
==========================================  ===========  ============================================
size                                                     77.5 um by 52.46 um (4065.7 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        26 devices and 13 ports match
copy error, 0 V to vdd - 0.4 V, typical     1%           0.262%
copy error, slow_cold                       1%           0.324%
copy error, fast_hot                        1%           0.234%
==========================================  ===========  ============================================

The copy error is the largest deviation of a source's current from twice the replica's, with every source swept from 0 V to 0.4 V below the supply. ``benches/source_copy.sp`` draws 5 uA out of vbiasp and 2.5 uA out of vcasp, the core's two feeds, each from a current sink with 50 MOhm to ground, and holds en high through 1 kOhm. Before the sweep the bench checks that every source carries 5 to 20 uA at 0.6 V, and it prints no figure otherwise. The error is largest at the top of the sweep, where the sources lose headroom (about 0.26% low at typical), and it is about 0.11% high at 0 V.

Rebuilding
----------

``make layout`` runs both Magic scripts and renders both images. ``signoff extract signoff/gaibias_source.toml gaibias_source`` matches the layout in seconds and writes ``build/extracted/gaibias_source.spice``. The positions of the rows, tracks and logic are set at the top of ``layout/gaibias_source.tcl`` and in its logic section. If you move them, the metal2 check tells you where a route comes too close to another net.
