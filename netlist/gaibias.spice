* gaibias top

.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss en vbn vbp vbpc gaibias_startup
xreference vdd vss en vbn vbp vbnc vbpc gaibias_reference
xtrim vdd vss en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas gaibias_trim
xcore vss vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 vbiasp vcasp gaibias_core
xsource vdd vss en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7 gaibias_source

* estimated wire loads of the blocks not yet drawn, 0.1 fF/um of metal;
* the core's nets (vbias, vcas, out0 to out7) carry its extracted capacitance
cvbn vbn vss 10f
cvbp vbp vss 30f
cvbpc vbpc vss 30f

* The source array sits beside the core's feed pins, so each feed net is
* about 50 um of metal. vbiasp's capacitance to vss carries supply ripple
* straight out of the replica's current, so keep this wire short.
cvbiasp vbiasp vss 5f
cvcasp vcasp vss 5f
.ends
