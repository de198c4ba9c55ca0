Core layout
===========

The core, gaibias_core, holds the wide-swing cascode generator and the output array in one cell, so that the replica bottom device matches the eight output bottoms. Its schematic is ``netlist/gaibias_core.spice``, a leaf with the same devices and sizes as the generator and the output array. ``layout/gaibias_core.tcl`` draws it in Magic from the kit's nfet_01v8 generator and writes ``build/layout/gaibias_core.gds``.

.. image:: core_layout.png

The image is made by ``layout/render.py`` from that GDS.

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

The vbias strap runs in metal1 over the gates of each bottom row and the vcas strap over the cascode gates. The bottom drains and cascode sources meet on metal3 tracks over row 2, and the cascode drains leave on metal3 tracks over row 3, one for each output. A substrate tie ring on vss surrounds the cell, with a tie strip under each row.

Ports
-----

============  =====  ==============================================
port          metal  place
============  =====  ==============================================
vss           met1   the substrate tie ring
vbias         met3   left edge, at the top of the cascode row
vcas          met2   right edge, level with the vcas strap
out0 to out7  met3   right edge, one track each over the cascode row
============  =====  ==============================================

Results
-------

The figures come from ``signoff run signoff/gaibias_core.toml`` of 2026-12-25, on the extracted netlist with wiring capacitance (397 fF). ``signoff run signoff/gaibias.toml`` simulates the same extracted core inside the whole circuit for every row, with no estimated wire loads on vbias, vcas and the outputs; ``doc/margins.rst`` gives the core devices' margins on the schematic.

==========================================  ===========  ===========================================
check                                       limit        result
==========================================  ===========  ===========================================
size                                                     105.6 um by 29.1 um (3076 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        20 devices and 11 ports match
copy error, 0.4 to 1.5 V, typical           1%           0.047%
copy error, slow_cold                       1%           0.049%
copy error, fast_hot                        1%           0.052%
==========================================  ===========  ===========================================

The copy error is the largest deviation of an output current from the current that enters vbias, with every output swept from 0.4 to 1.5 V. ``benches/core_copy.sp`` feeds 10 uA into vbias and 5.1 uA into vcas, the trim mirror's gate branch at typical (0.48 to 0.53 of irep over the three corners and codes 0, 8 and 15, read from the gate device's and the replica cascode's currents in schematic op runs of the whole circuit), each from a current source with 50 MOhm to the supply.

Rebuilding
----------

``make layout`` runs the Magic script and renders the image. ``signoff extract signoff/gaibias_core.toml gaibias_core`` matches the layout in seconds and writes ``build/extracted/gaibias_core.spice``. The configuration also plants ``tests/faults/core_strap.patch``, a vcas strap that misses one cascode unit, which LVS must catch.
