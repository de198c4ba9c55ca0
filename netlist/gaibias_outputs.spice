* gaibias output array

.subckt gaibias_outputs vss vbias vcas out0 out1 out2 out3 out4 out5 out6 out7
* Bottom devices are 30 um by 4 um, for an overdrive of 0.1 V at 10 uA and
* 120 um2 of gate against mismatch. Cascodes are 27 um by 1.2 um, three times
* the bottom's W/L, so their own saturation voltage stays near 70 mV.
* Each device is its own instance so that each draws its own mismatch.

* output 0
xb0 nb0 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc0 out0 vcas nb0 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 1
xb1 nb1 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc1 out1 vcas nb1 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 2
xb2 nb2 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc2 out2 vcas nb2 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 3
xb3 nb3 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc3 out3 vcas nb3 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 4
xb4 nb4 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc4 out4 vcas nb4 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 5
xb5 nb5 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc5 out5 vcas nb5 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 6
xb6 nb6 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc6 out6 vcas nb6 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08

* output 7
xb7 nb7 vbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
xc7 out7 vcas nb7 vss sky130_fd_pr__nfet_01v8 w=27 l=1.2 nf=4 ad=3.915 as=3.915 pd=28.08 ps=28.08
.ends
