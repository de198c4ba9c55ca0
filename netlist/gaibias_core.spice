* gaibias core

.subckt gaibias_core vss vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 feed feed_gate
* Bottoms are 30 by 4 um in 4 fingers, for an overdrive of 0.1 V at 10 uA and
* 120 um2 of gate against mismatch. Cascodes are 27 by 1.2 um in 4 fingers,
* three times the bottom's W/L. Each device is its own instance so that each
* draws its own mismatch.

* replica bottom and cascode, the cascode's drain closes the vbias loop
xrb nrb vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xrc vbias vcas nrb vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* gate device, 0.7 by 1.2 um, at about 20 times the cascode's current density
xgate vcas vcas ncopy vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* triode copy of the bottom, 24 by 4 um, below its knee at code 15
xcopy ncopy vbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* supply filter between the replica and the output gates
* About 200 kOhm of res_high_po against the output and feed gates' own
* 7.5 pF puts a pole near 110 kHz, well below 1 MHz, where the trim units
* pass the supply ripple into vbias. No dc current flows in it. A larger resistor filters
* more but slows the start-up, which waits on the output gates. Nine equal
* segments, as drawn.
xfilter0 vbias nfilter1 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter1 nfilter1 nfilter2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter2 nfilter2 nfilter3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter3 nfilter3 nfilter4 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter4 nfilter4 nfilter5 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter5 nfilter5 nfilter6 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter6 nfilter6 nfilter7 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter7 nfilter7 nfilter8 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xfilter8 nfilter8 vbias_filtered vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* output 0
xb0 nb0 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc0 out0 vcas nb0 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 1
xb1 nb1 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc1 out1 vcas nb1 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 2
xb2 nb2 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc2 out2 vcas nb2 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 3
xb3 nb3 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc3 out3 vcas nb3 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 4
xb4 nb4 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc4 out4 vcas nb4 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 5
xb5 nb5 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc5 out5 vcas nb5 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 6
xb6 nb6 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc6 out6 vcas nb6 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 7
xb7 nb7 vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc7 out7 vcas nb7 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08
* feed to the source generator's replica, two fingers of an output at half
* its current. Only whole fingers ratio exactly in this kit: two units of
* two fingers in series carried 4 to 7% less than one finger, and a finger
* twice as long and wide 14 to 22% more, at the corners and at 27 C.
xfb nfb vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xfc feed vcas nfb vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.2 nf=2 ad=1.9575 as=1.9575 pd=14.08 ps=14.08

* gate branch of the source generator, one finger of an output
xgb ngb vbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xgc feed_gate vcas ngb vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.2 nf=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
.ends
