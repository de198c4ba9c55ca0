Core layout
===========

The core, gaibias_core, holds the wide-swing cascode generator, the output array and the supply filter of the output gates in one cell, so that the replica bottom device matches the eight output bottoms. Its schematic is ``netlist/gaibias_core.spice``, a leaf with the same devices and sizes as the generator, the output array and the filter. ``layout/gaibias_core.tcl`` draws it in Magic from the kit's nfet_01v8 and res_high_po_0p35 generators and writes ``build/layout/gaibias_core.gds``.

.. image:: core_layout.png

The image is made by ``layout/render.py`` from that GDS. The filter is the block of thin poly segments at the left.

Placement
---------

Every device is split into two-finger units of the schematic's finger width, each on its own diffusion. Devices 0 to 7 are the outputs and R is the replica.

=========================  ===================================================================
row                        units from left to right
=========================  ===================================================================
1, bottoms (7.5 by 4 um)   dummy, 0 1 2 3 4 5 6 7 R, triode copy, dummy
2, bottoms (7.5 by 4 um)   dummy, R 7 6 5 4 3 2 1 0, triode copy, dummy
3, cascodes (6.75 by 1.2)  dummy, 0 1 2 3 4 5 6 7 R R 7 6 5 4 3 2 1 0, dummy, gate device
=========================  ===================================================================

Each bottom device has one unit in each bottom row and each cascode two units in the cascode row, so all nine share one centroid in both rows. The triode copy (6 by 4 um units) has one unit at the end of each bottom row, in the same orientation, and the gate device sits at the end of the cascode row. Every dummy is one finger with its gate, source and drain on vss, and LVS drops it.

The output bottoms' gates are on vbias_filtered, while the replica's and the triode copy's gates stay on vbias. The metal1 gate strap of each bottom row is therefore split. In row 1 the outputs' strap covers units 0 to 7 and a vbias strap covers the replica and the copy. In row 2 the replica at the left end and the copy at the right end each have their own vbias strap, and the outputs' strap lies between them. The vcas strap runs over the cascode gates. The bottom drains and cascode sources meet on metal3 tracks over row 2, and the cascode drains leave on metal3 tracks over row 3, one for each output. A substrate tie ring on vss surrounds the cell, with a tie strip under each row and one between the filter and the array.

Supply filter
-------------

The filter is a chain of nine res_high_po segments, each 0.35 um wide and 21.5 um long, left of the array, about 200 kOhm in all. The segments stand at the generator's own pitch of 0.83 um, with a dummy segment at each end whose heads are tied to the substrate ring. Metal1 joins the heads of neighbouring segments, at the top and the bottom in turn, so that the nine segments are in series. The chain starts at vbias at the bottom of the segment next to the array and ends at vbias_filtered at the top of the outermost segment.

vbias leaves the chain in metal3 along the bottom tie strip. It rises over the left dummies to the replica strap of row 2 and to the vbias track, and over the right end of the copies to the replica strap of row 1 and to both copy straps. The link runs over the tie strip and not over row 1, because over the output gates it would couple vbias past the filter. vbias_filtered runs in metal2 from the chain's far end to the left edge and to row 1's output strap, and a metal2 link between two drains of unit 1 joins row 2's output strap to it.

The block is 9.57 um by 26.06 um (249 um2, the extent of its poly resistor implant). It fits within the array's height, so the array sets the height of the cell, which measures 115.76 um by 29.13 um (3372.1 um2).

Ports
-----

==============  =====  ==============================================
port            metal  place
==============  =====  ==============================================
vss             met1   the substrate tie ring
vbias           met3   left edge, at the top of the cascode row
vbias_filtered  met2   left edge, level with row 1's gate strap
vcas            met2   right edge, level with the vcas strap
out0 to out7    met3   right edge, one track each over the cascode row
==============  =====  ==============================================

Results
-------

The figures come from ``signoff run signoff/gaibias_core.toml`` of 2026-12-26, run by ``make test``, on the extracted netlist with wiring capacitance (423.5 fF in all). ``signoff run signoff/gaibias.toml`` simulates the same extracted core inside the whole circuit for every row, with no estimated wire loads on vbias, vcas and the outputs. ``doc/margins.rst`` gives the core devices' margins on the schematic.

==========================================  ===========  ===========================================
check                                       limit        result
==========================================  ===========  ===========================================
size                                                     115.76 um by 29.13 um (3372.1 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        29 devices and 12 ports match
copy error, 0.4 to 1.5 V, typical           1%           0.047%
copy error, slow_cold                       1%           0.049%
copy error, fast_hot                        1%           0.052%
core_strap fault                            fails LVS    fails LVS
==========================================  ===========  ===========================================

The copy error is the largest deviation of an output current from the current that enters vbias, with every output swept from 0.4 to 1.5 V. ``benches/core_copy.sp`` feeds 10 uA into vbias and 5.1 uA into vcas, the trim mirror's gate branch at typical (0.48 to 0.53 of irep over the three corners and codes 0, 8 and 15, read from the gate device's and the replica cascode's currents in schematic op runs of the whole circuit), each from a current source with 50 MOhm to the supply. No dc current flows in the filter, so it leaves the copy error unchanged.

The wiring capacitance of the filter's nets is read from the extracted netlist of that run (``build/signoff/gaibias_core/netlists/gaibias_core.spice``), which ``signoff extract`` also writes.

==============  ===========  ==================  ===============================================
net             to vss       to every net        largest coupling
==============  ===========  ==================  ===============================================
vbias_filtered  77 fF        130 fF              the output bottoms' drains (45 fF together)
vbias           35 fF        58 fF               the replica's drain and the copy's (9 fF)
==============  ===========  ==================  ===============================================

The filter's pole is set by its resistance and the capacitance on vbias_filtered. The output bottoms' gates, which the device models carry, hold about 6.6 pF of it, so the 130 fF of wiring lowers the pole by about 2%, to near 120 kHz. vbias and vbias_filtered couple directly by 3.8 fF, which passes supply ripple around the filter only far above the pole.

Rebuilding
----------

``make layout`` runs the Magic script and renders the image. ``signoff extract signoff/gaibias_core.toml gaibias_core`` matches the layout in seconds and writes ``build/extracted/gaibias_core.spice``. That netlist holds the nine segments as sky130_fd_pr__res_high_po_0p35 with l = 21.5, the kit's fixed-width form of the schematic's res_high_po with w = 0.35, and the two dummies with every terminal on vss. The configuration also plants ``tests/faults/core_strap.patch``, a vcas strap that misses one cascode unit, which LVS must catch.

Changing the filter
-------------------

The variables ``filter_segments`` and ``filter_length`` at the top of ``layout/gaibias_core.tcl`` set the segment count and length. When you change them, change the xfilter lines of ``netlist/gaibias_core.spice`` to match, because signoff's LVS merges series resistors and does not compare resistor bodies, so it will not catch a mismatch. The schematic needs one line for each segment, xfilter0 from vbias to nfilter1 up to the last one from the highest nfilter node to vbias_filtered, each with w = 0.35 and l equal to ``filter_length``.

A segment 21.5 um long is about 22 kOhm, so a value from 150 to 450 kOhm takes 7 to 20 segments. Change the count rather than the length where you can, since each segment widens the block by only 0.83 um. Segments of 22.7 um or less fit the array's height, and a longer one makes the whole cell taller. The script draws an even count as well as an odd one. With an odd count, as now, vbias_filtered is taken from the top of the outermost segment, and with an even count from its bottom.
