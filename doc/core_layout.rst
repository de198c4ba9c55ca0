Core layout
===========

The core, gaibias_core, holds the wide-swing cascode generator, the output array, the two cascoded sinks that feed the PMOS source array and the supply filter of the output gates in one cell, so that the replica bottom device matches the eight output bottoms and the sinks. The feed sinks half an output's current and the gate branch a quarter of it. Its schematic is ``netlist/gaibias_core.spice``, a leaf with the same devices and sizes as the generator, the output array and the filter. ``layout/gaibias_core.tcl`` draws it in Magic from the kit's nfet_01v8 and res_high_po_0p35 generators and writes ``build/layout/gaibias_core.gds``.

.. image:: core_layout.png

The image is made by ``layout/render.py`` from that GDS. The filter is the block of thin poly segments at the left.

Placement
---------

Every finger has the outputs' finger size and is drawn by the same generator with the same parameters apart from the finger count, because only whole identical fingers ratio exactly in this kit. The outputs and the replica are split into two-finger units, each on its own diffusion. The feed (F) and the gate branch (G) have one-finger bottom units, and the feed's cascode is one two-finger unit, exactly like an output's. Devices 0 to 7 are the outputs, R is the replica and D a dummy.

=========================  =========================================================================
row                        units from left to right
=========================  =========================================================================
1, bottoms (7.5 by 4 um)   dummy, 0 1 2 3 F G 4 5 6 7 R, triode copy, dummy
2, bottoms (7.5 by 4 um)   dummy, R 7 6 5 4 D F 3 2 1 0, triode copy, dummy
3, cascodes (6.75 by 1.2)  dummy, 0 1 2 3 4 5 6 7 R F R 7 6 5 4 3 2 1 0 G, dummy, gate device
=========================  =========================================================================

Each bottom device has one unit in each bottom row and each cascode two units in the cascode row, so the outputs and the replica share one centroid in both rows. The feed's two bottom fingers stand in the middle of the bottom rows, mirrored about the array's centre, source on the left in row 1 and on the right in row 2, so the feed shares that centroid too. The gate branch's one bottom finger stands next to the feed's in row 1, and a dummy takes its mirrored place in row 2. The feed's cascode unit sits at the exact centre of the cascode row, and the gate branch's one-finger cascode at its right end. The triode copy (6 by 4 um units) has one unit at the end of each bottom row, in the same orientation, and the gate device sits at the end of the cascode row. Every dummy is one finger with its gate, source and drain on vss, and LVS drops it.

The bottoms of the outputs, the feed and the gate branch have their gates on vbias_filtered, while the replica's and the triode copy's gates stay on vbias. The metal1 gate strap of each bottom row is therefore split. In row 1 the vbias_filtered strap runs from unit 0 to unit 7 and a vbias strap covers the replica and the copy. In row 2 the replica at the left end and the copy at the right end each have their own vbias strap. The vbias_filtered strap between them is broken at the dummy, whose gate is on vss, and each piece has its own metal2 link down to row 1's strap. The vcas strap runs over the cascode gates. The bottom drains and cascode sources meet on metal3 tracks over row 2, one for each output, the replica, the feed and the gate branch. The output and replica cascode drains leave on metal3 tracks over row 3, one for each output and vbias, at a pitch of 0.7 um. The feed's and the gate branch's cascode drains each leave on a metal2 stub about 1.7 um long, straight up to the top edge, which crosses only the vcas strap and the top tie strip. Both nets are gates of the PMOS source array and follow vdd. They are kept off the metal3 tracks to avoid passing the full supply ripple into the outputs, vbias and vcas. A substrate tie ring on vss surrounds the cell, with a tie strip under each row and one between the filter and the array.

Supply filter
-------------

The filter is a chain of nine res_high_po segments, each 0.35 um wide and 21.5 um long, left of the array, about 200 kOhm in all. The segments stand at the generator's own pitch of 0.83 um, with a dummy segment at each end whose heads are tied to the substrate ring. Metal1 joins the heads of neighbouring segments, at the top and the bottom in turn, so that the nine segments are in series. The chain starts at vbias at the bottom of the segment next to the array and ends at vbias_filtered at the top of the outermost segment.

vbias leaves the chain in metal3 along the bottom tie strip. It rises over the left dummies to the replica strap of row 2 and to the vbias track, and over the right end of the copies to the replica strap of row 1 and to both copy straps. The link runs over the tie strip and not over row 1, because over the output gates it would couple vbias past the filter. vbias_filtered runs in metal2 from the chain's far end to the left edge and to row 1's output strap. Two metal2 links, between two drains of output 1's units and of output 3's units in row 2, join the two pieces of row 2's strap to it.

The block is 9.57 um by 26.06 um (249 um2, the extent of its poly resistor implant). It fits within the array's height, so the array sets the height of the cell, which measures 125.92 um by 29.13 um (3668.0 um2).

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
feed            met2   top edge, above the feed's cascode
feed_gate       met2   top edge, above the gate branch's cascode
==============  =====  ==============================================

The ports are labelled in the schematic's order (vss, vbias, vbias_filtered, vcas, out0 to out7, feed, feed_gate). When you route feed and feed_gate at the next level, keep them off the output, vbias and vcas wires for the same reason as inside the cell.

Results
-------

The figures come from ``signoff run signoff/gaibias_core.toml -j 2`` of 2026-12-26, on the extracted netlist with wiring capacitance (488.9 fF in all). That run ended SIGNOFF PASS. ``signoff run signoff/gaibias.toml`` simulates the same extracted core inside the whole circuit for every row, with no estimated wire loads on vbias, vcas and the outputs. The core devices' margins on the schematic are given in Core margins.

==========================================  ===========  ===========================================
check                                       limit        result
==========================================  ===========  ===========================================
size                                                     125.92 um by 29.13 um (3668.0 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        33 devices and 14 ports match
copy error, 0.4 to 1.5 V, typical           1%           0.047%
copy error, slow_cold                       1%           0.049%
copy error, fast_hot                        1%           0.052%
core_strap fault                            fails LVS    fails LVS
==========================================  ===========  ===========================================

The copy error is the largest deviation of an output current from the current that enters vbias, with every output swept from 0.4 to 1.5 V. ``benches/core_copy.sp`` feeds 10 uA into vbias and 5.1 uA into vcas, the trim mirror's gate branch at typical (0.48 to 0.53 of irep over the three corners and codes 0, 8 and 15, read from the gate device's and the replica cascode's currents in schematic op runs of the whole circuit), each from a current source with 50 MOhm to the supply. No dc current flows in the filter, so it leaves the copy error unchanged.

The bench holds feed and feed_gate at 0.6 V through its own sources while the outputs are swept. It then sweeps feed alone from 0.4 to 1.5 V, with the outputs back at 1.0 V, and prints the feed's copy error, the largest deviation of the feed current from half the current that enters vbias. No row judges this figure. The same run gave the following.

=========  =============  ==================  ===============
corner     feed at 0.6 V  feed_gate at 0.6 V  feed copy error
=========  =============  ==================  ===============
typical    5.012 uA       2.506 uA            0.047%
slow_cold  5.009 uA       2.505 uA            0.049%
fast_hot   5.014 uA       2.507 uA            0.054%
=========  =============  ==================  ===============

The wiring capacitance of the filter's nets is read from the extracted netlist of that run (``build/signoff/gaibias_core/netlists/gaibias_core.spice``), which ``signoff extract`` also writes.

==============  ===========  ==================  ===============================================
net             to vss       to every net        largest coupling
==============  ===========  ==================  ===============================================
vbias_filtered  84 fF        144 fF              the output bottoms' drains (46 fF together)
vbias           36 fF        61 fF               the replica's drain and the copy's (9 fF)
==============  ===========  ==================  ===============================================

The feed nets are read from the same netlist. Their largest couplings are to vcas and to their own cascode's source (nfb, ngb). Most of the vcas coupling lies inside the cascode device, between its drain column and its own gate, as in every output unit, and the rest is where the stub crosses the strap. The gate branch's drain also faces the source of output 0's last cascode unit (nb0) across the gap between the two units.

=========  ======  =============  ===========  ===========  ===================  ============
net        to vss  to every net   vcas         nb0          each output          vbias
=========  ======  =============  ===========  ===========  ===================  ============
feed       0.17    2.04           0.96         none         0.019 to 0.022       0.041
feed_gate  0.43    1.80           0.56         0.29         0.021 to 0.032       none
=========  ======  =============  ===========  ===========  ===================  ============

The capacitances are in fF. Neither net couples to vbias_filtered. The supply rejection of the whole circuit with this core was read by ``signoff sim signoff/gaibias.toml psr --corner typical,slow_cold,fast_hot -j 2`` on the same date, after ``make layout``.

=========  ===============  ===============  ===================
corner     psr_1mhz (%/V)   psr_peak (%/V)   src_psr_1mhz (%/V)
=========  ===============  ===============  ===================
typical    1.380 to 1.389   2.010 to 2.011   4.11 to 4.37
slow_cold  2.014 to 2.025   2.713            7.01 to 7.36
fast_hot   0.970 to 0.976   1.445            2.47 to 2.64
=========  ===============  ===============  ===================

The ranges cover the eight outputs and the eight sources. The source figures are those of the source array as first drawn, before its gate nets were kept off its output tracks. ``doc/source_layout.rst`` gives the present ones.

The filter's pole is set by its resistance and the capacitance on vbias_filtered. The output bottoms' gates, which the device models carry, hold about 6.6 pF of it. The feed and the gate branch add three fingers to the 32 of the outputs, about 0.6 pF more by that ratio, and the 144 fF of wiring adds about 2%, so the pole is near 110 kHz. vbias and vbias_filtered couple directly by 4.2 fF, which passes supply ripple around the filter only far above the pole.

Rebuilding
----------

``make layout`` runs the Magic script and renders the image. ``signoff extract signoff/gaibias_core.toml gaibias_core`` matches the layout in seconds and writes ``build/extracted/gaibias_core.spice``. That netlist holds the nine segments as sky130_fd_pr__res_high_po_0p35 with l = 21.5, the kit's fixed-width form of the schematic's res_high_po with w = 0.35, and the two dummies with every terminal on vss. The configuration also plants ``tests/faults/core_strap.patch``, a vcas strap that misses one cascode unit, which LVS must catch.

Changing the filter
-------------------

The variables ``filter_segments`` and ``filter_length`` at the top of ``layout/gaibias_core.tcl`` set the segment count and length. When you change them, change the xfilter lines of ``netlist/gaibias_core.spice`` to match, because signoff's LVS merges series resistors and does not compare resistor bodies, so it will not catch a mismatch. The schematic needs one line for each segment, xfilter0 from vbias to nfilter1 up to the last one from the highest nfilter node to vbias_filtered, each with w = 0.35 and l equal to ``filter_length``.

A segment 21.5 um long is about 22 kOhm, so a value from 150 to 450 kOhm takes 7 to 20 segments. Change the count rather than the length where you can, since each segment widens the block by only 0.83 um. Segments of 22.7 um or less fit the array's height, and a longer one makes the whole cell taller. The script draws an even count as well as an odd one. With an odd count, as now, vbias_filtered is taken from the top of the outermost segment, and with an even count from its bottom.
