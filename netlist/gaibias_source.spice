* gaibias source array

.subckt gaibias_source vdd vss en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7
* Bottoms are pfet_01v8, 72 by 3 um in 4 fingers: about 0.1 V of overdrive
* at 10 uA, 216 um2 against its 5.86 mV um of threshold mismatch, and a
* gate total (about 12 pF) that the feed slews within 2 us. Cascodes are
* pfet_01v8_lvt, 36 by 1 um in 4 fingers, 1.5 times the bottom's W/L: at
* 0.5 um their output conductance held a source to 14.8 MOhm at ff, -40 C,
* 1.98 V, and at 1 um it keeps 38 MOhm or more at every crossing.
* Each device is its own instance so that each draws its own mismatch.

* enable inverter and second inverter for the clamps, as in the reference
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbufp enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenbufn enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica, two fingers of a source at the feed's half current, on the
* core's feed; the cascode's drain closes vbiasp
xrb nrb vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=3 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xrc vbiasp vcasp nrb vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* gate device, 0.65 by 1 um, as long as the cascodes and about 14 times
* their current density, which leaves each bottom 136 mV beyond saturation
* at slow_cold and code 15 (111 mV at code 0); lvt like the cascodes,
* because with pfet_01v8 vcasp falls near 0.15 V at slow_cold and the
* core's sink for this branch (vcasp) leaves saturation
xgate vcasp vcasp ncopy vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=1 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* triode copy of the bottom, 24 by 3 um, about 70 mV across it
xcopy ncopy vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* source 0
xb0 nb0 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc0 src0 vcasp nb0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 1
xb1 nb1 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc1 src1 vcasp nb1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 2
xb2 nb2 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc2 src2 vcasp nb2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 3
xb3 nb3 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc3 src3 vcasp nb3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 4
xb4 nb4 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc4 src4 vcasp nb4 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 5
xb5 nb5 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc5 src5 vcasp nb5 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 6
xb6 nb6 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc6 src6 vcasp nb6 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* source 7
xb7 nb7 vbiasp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=10.44 as=10.44 pd=73.16 ps=73.16
xc7 src7 vcasp nb7 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* power-down clamps, vbiasp and vcasp to vdd, 1 um long like the
* reference's
xclampvbiasp vbiasp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampvcasp vcasp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
