* gaibias wide-swing cascode generator

.subckt gaibias_cascode vss vbias vcas
* replica bottom, an exact output bottom
xrb nrb vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
* replica cascode, its drain closes the vbias loop
xrc vbias vcas nrb vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08
* gate device, cascode length at about 20 times the cascode density
xgate vcas vcas ncopy vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* triode copy of the bottom, wide enough to stay below its knee at code 15
xcopy ncopy vbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
.ends
