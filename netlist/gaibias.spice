* gaibias top

.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss en vbn vbp vbpc gaibias_startup
xreference vdd vss en vbn vbp vbnc vbpc gaibias_reference
xtrim vdd vss en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas gaibias_trim
xcore vss vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 vbiasp vcasp gaibias_core
xsource vdd vss en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7 gaibias_source

* Wiring between the drawn cells, 0.1 fF/um of metal, with lengths from the
* floorplan: the start-up and the reference below the trim block, a channel
* between them, the core right of the trim block and the source array above
* the core. Every cell's own wiring is in its extracted netlist.

* The pmos gate lines run over a vdd strip, as in the trim block, because
* their capacitance to vss carries supply ripple into the mirrors.
* trim block's left end to the reference, 90 um, and the start-up, 28 um
cvbp vbp vdd 12f
cvbpc vbpc vdd 12f

* trim block's right end along the channel to the reference, 135 um, and
* on to the start-up, 60 um
cvbn vbn vss 20f

* trim block's right end to the reference, 131 um
cvbnc vbnc vss 13f

* trim block's right end to the core's left edge, 48 um
cvbias vbias vss 5f

* trim block's right end to the core's right edge, 170 um
cvcas vcas vss 17f

* core's top edge to the source array's right edge, 70 and 84 um, over a
* vdd strip like the other pmos gate lines
cvbiasp vbiasp vdd 7f
cvcasp vcasp vdd 8f

* en to all four cells that take it, 450 um
cen en vss 45f
.ends
