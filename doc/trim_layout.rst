Trim mirror layout
==================

The trim cell, gaibias_trim, holds the reference's PMOS mirror (M3 and M4 with their cascodes), the cascode-bias sources, the pmos cascode-bias diode (eight cascode-sized devices) over its resistor rbp, the fixed and switched trim units with their cascodes, the gate units that feed vcas, the bit and enable logic, the four power-down clamps and the decoupling of vbias and vcas. All the mirror, trim and gate units stand in one interdigitated array, so that M4 and each trim group have a common centroid. Its schematic is ``netlist/gaibias_trim.spice``. ``layout/gaibias_trim.tcl`` draws it in Magic from the kit's pfet_01v8_lvt, pfet_01v8, nfet_01v8, nfet_01v8_lvt and res_high_po_0p69 generators and writes ``build/layout/gaibias_trim.gds``.

.. image:: trim_layout.png

The image is made by ``layout/render.py`` from that GDS. The two tall unit rows fill the middle, each with its row of cascodes on its outer side. rbp is the block of poly segments at the left, the logic runs along the bottom over its tracks, and the decoupling devices stand along the top.

Placement
---------

Each mirror, trim and gate unit is a separate 12 um long pfet_01v8_lvt instance, turned a quarter so that its gate runs along y and its contacts lie across its ends. The array has two rows of 77 places at a pitch of 2.6 um. Each place holds one unit, and each unit of M3, M4 and the trim groups has a 3.6 by 1.2 um cascode in the same place of the cascode row beside them.

=======  ==================================  =======  ========  ======================
mark     device                              units    gate      drain
=======  ==================================  =======  ========  ======================
a        M3 (1.2 um wide)                    32       vbp       vbn, through cascode
b        M4 (1.2 um)                         32       vbp       vbp, through cascode
p        cascode-bias source (1.2 um)        8        vbp       vbnc
f        fixed trim unit (1.2 um)            24       vbp       vbias, through cascode
0 1 2 3  trim bits 0 to 3 (1.2 um)           1 2 4 8  g0 to g3  vbias, through cascode
v        gate unit on vbp (0.6 um)           24       vbp       vcas
w x y z  gate units of bits 0 to 3 (0.6 um)  1 2 4 8  g0 to g3  vcas
d        dummy (1.2 um)                      4        vdd       vdd
=======  ==================================  =======  ========  ======================

The rows read as follows from left to right, with spaces added only to group the places.

.. code-block:: text

   row 1   d abfvab3fpvz abfvab2y abfvab3fpvz abfvab10x abfvab3fpvz abfvab2y abfvab3fpvz abfvab d
   row 2   d bavfbazvpf3 bavfbay2 bavfbazvpf3 bavfbaxw1 bavfbazvpf3 bavfbay2 bavfbazvpf3 bavfba d

Row 2 is row 1 turned by 180 degrees about the array's centre, so each group with the same number of units in both rows has its centroid at the centre in x and in y. Bit 0 and its gate unit have one unit each. Bit 0's unit takes the centre place of row 1 and its gate unit the centre place of row 2, so both stand on the centre line but 7.02 um (half the row spacing) off the centre. The script computes the centroid of each group from the two patterns and stops if one lies off the centre place. Row 1 takes the place sequence from ``row1_pattern`` at the top of the script, and row 2 is derived from it.

The gate units are 0.6 um wide and stand at the right of their places, so that their gate contacts line up with those of the other units. They have no cascode, and their places in the cascode rows stay empty. The places of the cascode-bias sources hold the eight pmos cascode-bias diodes in the cascode rows instead, drawn like the cascodes, with drain and gate on the vbpc strap and source on sbp. One dummy stands at each end of each row, with its gate, drain and source on vdd, and LVS drops it.

Row 1's units drain at their bottom ends into the cascodes below them, row 2's at their top ends into the cascodes above, and both rows take their sources from the vdd tie strip between them. Each cascode's gate contact faces its units (row 2's cascodes are turned upside down), so that the vbpc strap runs on the unit side and the cascodes' quiet drain lines leave on the far side without crossing it.

rbp stands left of the array as nine res_high_po segments, 0.69 um wide and 35.675 um long, at a pitch of 1.2 um. Metal1 joins the heads of neighbouring segments at the top and the bottom in turn. The chain starts at vdd at the bottom of the segment next to the array and ends at sbp at the top of the outermost segment.

The logic is one row of devices below row 1's tracks. The 16 pfets (the two enable inverters' and the four bit inverters' pfets, the pass-gate pfets, the pull-ups and the vbp and vbpc clamps) stand in a separate well at the left and the 12 nfets (inverter nfets, lvt pass-gate nfets and the vbias and vcas clamps) on the substrate at the right. A tie strip under the row carries vdd under the pfets and vss under the nfets. The decoupling stands on the substrate above row 2's tracks: eight 19 by 11.5 um nfet_01v8 gates on vbias (11.5 pF) and four 16 by 8 um gates on vcas (4 pF), with drain and source on a vss tie strip below them and a second vss tie strip above them, which keeps every diffusion within 15 um of a tap (LU.2).

Routing
-------

vbp, vbpc, sbp and the bit gates g0 to g3 follow vdd (an off bit's gates sit at vdd). vbn, vbnc, vbias and vcas are held from the vss side, and vbias and vcas bias the outputs. Supply ripple that couples into them reaches the outputs, so the routing keeps the two sets apart. The nets that follow vdd run over the n-well or over vdd metal, and the quiet nets run between vss shields.

Five metal2 gate buses (vbp, g0, g1, g2 and g3, 1.8 um apart) cross each unit row clear of the drain ends, and each unit's gate contact takes a via to its bus. The buses end at the left of the array and continue on metal3 into the left channel.

A metal2 line at the left of each place joins the unit's drain to its cascode's source. The cascode drains of M3 and of the trim units leave on metal2 at the right of the place, away from the units, to the quiet metal3 tracks beyond the cascode row. Counted outwards from the cascodes, those tracks are a vss shield, vbn, vbias, vbnc, vcas and vss, at a pitch of 0.8 um. The gate units' drains (vcas) and the cascode-bias sources' drains (vbnc) drop straight to their tracks. The quiet tracks run to the right channel.

M4's cascode drains (vbp) rise towards the units instead. vbp, sbp and vbpc run on metal3 tracks over the drain ends of each unit row and its well, where no quiet line crosses them, and they leave the array at its left end. sbp runs on to the left edge, where a metal2 line joins both rows' sbp tracks to the head of rbp.

The vbpc strap is metal1 over the cascode gates. It is drawn in pieces that stop short of the gate units and dummies, whose drain lines would otherwise cross it, and each piece rises to the vbpc track on a metal2 line between two cascodes. The script stops if a piece has no room for its riser. Note that the drain lines of the cascode-bias sources (vbnc) still cross the strap over their bias diodes.

The left channel holds six metal2 lines (vbp, vbpc and g0 to g3) between the vdd rail and the array, over a strip of n-well that joins the logic's well to the array's. The right channel holds vbn, vbias, vbnc, vcas and vss. The vss line joins the shields and the outer vss tracks of both rows to the logic's and the decoupling's tie strips, and a metal1 vss rail runs up the right edge.

The logic's terminals drop on metal2 to nineteen metal3 tracks below the row, from the bottom in this order: vbias, vcas, enb, en, enbuf, trim0 to trim3, trimb0 to trimb3, g0, g1, vbp, g2, g3 and vbpc. vbias and vcas lie at the bottom, below enb, which sits at vss while the cell runs, and away from the nets that follow vdd. vbp lies among the bit gates over a metal1 strip on vdd. The decoupling gates are joined by metal1 straps along the top of the devices, and each strap reaches the right channel on metal3. Note that the vbias and vcas lines therefore run along the bottom and top edges of the cell, so you should keep nets that follow vdd away from those edges in the top.

The n-well covers both unit rows and the vdd tie strips between and beside them. In the cascode rows it covers only the runs of cascodes and bias diodes. The tie strips beside the cascode rows are broken at each gate unit, and the well is notched there, so that the gate units' drain lines to vcas cross no vdd metal and leave the well at the units' ends. Because the tie strips stand between each cascode row and its units, the cascode drains leave the well at once. A metal1 vdd rail runs up the left of the array and joins the three tie strips and the first segment of rbp.

Ports
-----

========================  =====  ================================================
port                      metal  place
========================  =====  ================================================
vdd                       met1   top edge, on the vdd rail left of the array
vss                       met1   top edge, on the vss rail at the right edge
en                        met3   left edge, on its logic track
trim0 to trim3            met3   left edge, on their logic tracks
vbp, vbpc                 met2   bottom edge, in the left channel
vbn, vbias, vbnc, vcas    met2   bottom edge, in the right channel
========================  =====  ================================================

The bit gates g0 to g3 are labelled on their channel lines but are not ports.

Results
-------

The figures come from ``signoff run signoff/gaibias_trim.toml`` on 2026-12-26 on revision ``f75ead7``, with the GDS built by ``make layout-gaibias_trim`` on the same revision. The row ran on the extracted netlist with wiring capacitance (2594.3 fF in all) and without mismatch.

==========================================  ===========  ============================================
check                                       limit        result
==========================================  ===========  ============================================
size                                                     227.2 um by 90.79 um (20627 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        310 devices and 13 ports match
trim ratio error, typical                   1%           0.00033%
trim ratio error, slow_cold                 1%           0.00033%
trim ratio error, fast_hot                  1%           0.064%
==========================================  ===========  ============================================

The trim ratio error is the larger deviation of the vbias current's code 0 and code 15 ratios against code 8 from 24/32 and 39/32. ``benches/trim_cell.sp`` pulls 10 uA out of vbp, so that vbp self-biases on M4, and 2.54 uA out of vbpc, and it holds vbn at 0.67 V, vbnc at 0.9 V, vbias at 0.63 V and vcas at 0.92 V. Before the codes are stepped the bench checks that vbp, vbpc and the currents of M3, the cascode-bias sources, the trim mirror and the gate units lie in their working ranges, and it prints no figure otherwise. The vbias currents of the same run are given below.

==========  ==========  ==========  ==========  ================
corner      code 0      code 8      code 15     largest error
==========  ==========  ==========  ==========  ================
typical     7.5049 uA   10.0065 uA  12.1954 uA  code 0, 0.00033%
slow_cold   7.5001 uA   10.0001 uA  12.1876 uA  code 0, 0.00033%
fast_hot    7.5493 uA   10.0593 uA  12.2554 uA  code 0, 0.064%
==========  ==========  ==========  ==========  ================

Because the run draws no mismatch, the row sees the wiring and the drain voltages but not the mismatch that the common centroid is for. The mismatch of the units is judged on the whole circuit by the project's rows.

Quiet net coupling
------------------

The capacitances below are read from the extracted netlist of the same run (``build/signoff/gaibias_trim/netlists/gaibias_trim.spice``). They are wiring capacitance. The junctions and overlaps of the devices, such as the trim cascodes' drain junctions on vbias in the n-well, are in the device models and not in these figures.

==========================  ==========  ==========
coupling                    vbias       vcas
==========================  ==========  ==========
to vdd                      6.02 fF     3.28 fF
to vbp                      0.16 fF     2.54 fF
to vbpc                     11.41 fF    1.92 fF
to sbp                      0.01 fF     0.82 fF
to g0 to g3 together        0.03 fF     1.22 fF
to vss                      91.75 fF    101.86 fF
all nets                    226.99 fF   183.60 fF
==========================  ==========  ==========

vbias couples to vbpc by 0.29 fF for each of its 39 trim cascodes, and vbn by 0.27 fF for each of M3's 32. The generator's cascode cell, extracted alone in Magic, gives 0.21 fF between its drain and its gate, so most of this coupling lies within the cascodes and no routing can remove it.

Rebuilding
----------

``make layout-gaibias_trim`` draws the cell alone, and ``python3 layout/render.py gaibias_trim`` renders its image (use the Python named by $PYTHON_EXE if it is set). ``make layout`` draws and renders every cell. The heights of the rows, tracks, logic and decoupling are set at the top of ``layout/gaibias_trim.tcl``. rbp's segment count and length (``rbp_segments`` and ``rbp_length``) must match the xrbp lines of the schematic, which ``scripts/mirror_netlists.py`` types out. If you change the row pattern, the centroid check tells you which group has left the centre.
