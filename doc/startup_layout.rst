Start-up layout
===============

The start-up, gaibias_startup, holds the zero-current detector, the share discriminator with its degeneration resistor, the NOR gate and enable inverter that drive the injectors, and the two injectors on vbp and vbpc. Its schematic is ``netlist/gaibias_startup.spice``. ``layout/gaibias_startup.tcl`` draws it in Magic from the kit's nfet_01v8, pfet_01v8, pfet_01v8_lvt and res_high_po_0p69 generators and writes ``build/layout/gaibias_startup.gds``. The cell is drawn plainly. Each device is the schematic's single finger on a diffusion of its own, without a guard ring, and no net is shielded.

.. image:: startup_layout.png

The image is made by ``layout/render.py`` from that GDS. The degeneration resistor fills the left part of the cell. Right of it, from the bottom, are the two long injectors, the row of nfets with the two 6 by 6 um devices, a channel of metal3 tracks, and the two pfet rows in the n-well.

Placement
---------

======================  ===========================================================================
row, from the bottom    devices from left to right
======================  ===========================================================================
n2, injectors           xinj (vbp) and xinjcas (vbpc), each 0.5 by 16 um
n1, nfets               xzerodiode, xsense, xdegen, xdefault, xnorn1, xnorn2, xenn
channel                 nine metal3 tracks at a pitch of 0.8 um
p2, logic pfets         xpull, xpullen, xenp, xnorp1, xnorp2, starting 4 um right of the other rows
p1, copy units          xcopyc_0, xcopy_0, xcopy_1, xcopyc_1
======================  ===========================================================================

The devices stand 0.5 um apart in the nfet rows and 0.3 um apart in the pfet rows. In row p1 the two copy units (1.2 by 12 um) stand in the middle with their sources side by side, and each cascode (3.6 by 1.2 um) stands at the outer end, joined to the drain of its copy unit in metal1, so the two halves are mirror images about the middle of the row. In row n1 the sense device and the degenerated device (6 by 6 um each, one M1 unit) stand side by side on one metal1 gate strap. The logic pfets are shifted right so that none of their metal2 lines meets a line from row n1 or from the copy units. Without the shift, the drain line of xpull (zero) would lie on the drain line of xcopyc_0 (share).

The degeneration resistor is a chain of 21 res_high_po segments, each 0.69 um wide and 23.94 um long, at a pitch of 1.17 um, with a dummy segment at each end. Metal1 joins the heads of neighbouring segments at the top and the bottom in turn, so that the 21 segments are in series. The chain starts on vss at the bottom of the segment next to the left dummy and ends at degen at the top of the segment next to the right dummy, which is the one nearest to xdegen. Because each segment adds two contact heads, the 21 segments have the resistance of 525 um in one piece (about 248 kOhm). Both heads of each dummy are tied to the vss strips, and LVS drops the dummies. The segment count and length are set at the top of the script, and you must change the xrdegen lines of the schematic with them, one line a segment. The count must be odd so that the chain ends at the top, and the script stops otherwise.

A substrate tie strip on vss runs along the bottom of the cell, up the left edge and over the top of the resistor. A short strip right of the resistor joins the bottom strip to a second strip between the injectors and row n1. The sources of the injectors run down to the bottom strip, and those of row n1 to the strip under that row. The n-well covers rows p2 and p1 only. A vdd tie strip runs under each pfet row, and a strip at the right edge joins the two.

Routing
-------

Each net that leaves its row goes on a metal2 line to its metal3 track in the channel between rows n1 and p2. Joins inside one row are made in metal1. These are the gate strap of xsense and xdegen, the gate and drain of xzerodiode with the drain of xsense, the drains of xnorn1 and xnorn2, the gates of the two injectors, pullsrc, norsrc, and the drains of the copy units with the sources of the cascodes.

=======  ======  ==========================================================================
track    net     joins
=======  ======  ==========================================================================
1        degen   the top end of the resistor chain, the source of xdegen
2        vbn     the gate strap of xsense and xdegen, the gate of xpull
3        zero    the drains of xsense and xzerodiode, the gate of xdefault, the drain of xpull
4        gate    the drains of xnorn1 and xnorp2, the gates of the injectors
5        enb     the drains of xenn and xenp, the gates of xnorn2, xpullen and xnorp1
6        en      the gates of xenn and xenp
7        share   the drains of xdegen, xdefault and both cascodes, the gates of xnorn1 and xnorp2
8        vbp     the drain of xinj, the gates of the copy units
9        vbpc    the drain of xinjcas, the gates of both cascodes
=======  ======  ==========================================================================

The tracks are numbered from the bottom of the channel. The tracks of vbn, en, vbp and vbpc run to the right edge, where they are the ports, and the others end at their last line. The degen line runs down in metal2 over the last segment of the chain, from its top head to track 1. The drains and the gate line of the injectors rise in metal2 through row n1.

The gate via of each device sits 0.1 um above the middle of its gate contact, which keeps its metal1 clear of the source and drain of a 0.5 um gate. On the two inverter devices (xenn and xenp) the gate via is set left of the gate's middle, so that the en line keeps clear of the enb drain line beside it. These two pairs of lines are 0.195 um apart, the closest metal2 of two nets in the cell.

The script checks every metal2 shape against the others and stops without writing the GDS if two nets come closer than the spacing rule (0.14 um). It also stops if two via2 stand closer than 0.6 um in both directions. For the layout of the run below it reported 84 metal2 shapes and 28 via2.

The nets gate, share and zero carry labels on metal3 at the left end of their tracks, without ports, so that they keep their names in the extracted netlist. The cell's bench reads share and gate to prove the working state, and the benches of the whole circuit read gate by name.

Ports
-----

=======  =====  ================================================
port     metal  place
=======  =====  ================================================
vdd      met1   the vdd tie strip under row p2, right edge
vss      met1   the bottom tie strip, right edge
en       met3   right edge, track 6
vbn      met3   right edge, track 2
vbp      met3   right edge, track 8
vbpc     met3   right edge, track 9
=======  =====  ================================================

The ports are labelled in the schematic's order (vdd, vss, en, vbn, vbp, vbpc).

Results
-------

The figures come from ``signoff run signoff/gaibias_startup.toml -j 2`` on 2026-12-26, on revision ``8d2dc20``, on the extracted netlist with wiring capacitance (143.2 fF in all). That run ended SIGNOFF PASS. Its GDS was written just before by ``make layout-gaibias_startup`` on the same revision, and Magic's full DRC found no errors in it. The size is the extent of the GDS, which includes the implant around the tie strips, and signoff reports the same area.

==========================================  ===========  ============================================
check                                       limit        result
==========================================  ===========  ============================================
size                                                     63.90 um by 30.35 um (1939.2 um2)
Magic DRC (full rules) and kit KLayout DRC  no errors    no errors
LVS against the schematic                   match        39 devices and 6 ports match
injector current, working state, typical    10 nA        0.00099 nA
injector current, slow_cold                 10 nA        0.00064 nA
injector current, fast_hot                  10 nA        0.0109 nA
==========================================  ===========  ============================================

The injector current is the current of xinj with the cell biased as in the working state. ``benches/startup_cell.sp`` sets vbn from a 10 uA diode of four M1 units, vbp from a 10 uA diode of 32 mirror units and vbpc from a copy of the reference's cascode-bias diode at 2.5 uA. Each is copied onto its pin by a controlled source through a 0 V source that reads the injector's current, and en is held high through 1 kOhm. Before it prints, the bench checks that share is above half the supply and gate below 50 mV, and it prints no figure otherwise. In this run share was at 1.672 V, 1.538 V and 1.763 V at typical, slow_cold and fast_hot, and gate at 0.4 uV or less. The vbpc injector carried 0.00087 nA, 0.00043 nA and 0.0109 nA at the same corners, and no row reads that figure.

The run extracts wiring capacitance only, with no wire resistance. Its DRC leaves out the antenna and density rules, and the row is simulated without mismatch. The wiring capacitance of the pin nets below is read from the run's extracted netlist (``build/signoff/gaibias_startup/netlists/gaibias_startup.spice``), in fF.

=======  ======  ======  ============  ==========================================
net      to vss  to vdd  to every net  largest other couplings
=======  ======  ======  ============  ==========================================
vbn      5.97    5.84    19.02         zero 2.06, degen 1.52, gate 1.37
vbp      1.77    8.25    17.72         share 2.66, vbpc 2.49
vbpc     2.74    2.67    11.88         vbp 2.49, share 2.20
en       0.81    0.61    5.82          enb 2.73
=======  ======  ======  ============  ==========================================

The injector gate net couples to vbp by 0.41 fF and to vbpc by 0.32 fF. It sits at vss in the working state, so this coupling moves vbp and vbpc only while the injectors switch.

Rebuilding
----------

``make layout-gaibias_startup`` runs the Magic script alone, and ``python3 layout/render.py gaibias_startup`` renders the image. ``make layout`` runs the scripts of all cells and renders all images. The extracted netlist holds the segments as sky130_fd_pr__res_high_po_0p69 with l = 23.94 and the two dummies with all terminals on vss. The rows, gaps, tracks and the logic shift are set at the top of ``layout/gaibias_startup.tcl``. If you move them, the metal2 check tells you where a line comes too close to another net.
