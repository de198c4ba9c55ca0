* gaibias start-up

.subckt gaibias_startup vdd vss en vbn vbp vbpc
* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one m1 unit (6 by 6 um) senses the reference current, so it carries a
* quarter of m1's current and outruns the pull-up at every corner
xsense sense vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pull-up weakens as vbn rises, so the working state sets it near off
xpull sense vbn pullsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullen pullsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseoff sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injector 16 um long: pulls vbp slowly enough that the 32-unit mirror's
* charge follows and the sense releases it before the outputs overshoot;
* leaks under 1 nA at fast_hot when off
xinj vbp sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
