* gaibias top

.subckt gaibias vdd vss trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7
xstartup vdd vss vbn vbp gaibias_startup
xreference vdd vss vbn vbp vbpc gaibias_reference
xtrim vdd vss vbp vbpc trim0 trim1 trim2 trim3 vbias vcas gaibias_trim
xcascode vss vbias vcas gaibias_cascode
xoutputs vss vbias vcas out0 out1 out2 out3 out4 out5 out6 out7 gaibias_outputs

* estimated wire loads, 0.1 fF/um of metal
cvbn vbn vss 10f
cvbp vbp vss 30f
cvbpc vbpc vss 30f
cvbias vbias vss 40f
cvcas vcas vss 40f
cout0 out0 vss 20f
cout1 out1 vss 20f
cout2 out2 vss 20f
cout3 out3 vss 20f
cout4 out4 vss 20f
cout5 out5 vss 20f
cout6 out6 vss 20f
cout7 out7 vss 20f
.ends
