* gaibias beta-multiplier reference, nmos half
* Typed out by scripts/mirror_netlists.py; edit the script, not this file.
* The pmos mirror (m3, m4) and the cascode-bias sources sit in the trim
* block's array, so that m4 and every trim group share a centroid.

.subckt gaibias_reference vdd vss en vbn vbp vbnc vbpc

* enable inverter for the clamps, 0.5 um long because an off 0.84 by
* 0.15 um pfet_01v8 leaks 146 nA at fast_hot and a 0.5 um one 0.4 pA
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* m1, four 6 um by 6 um units: inversion coefficient near 3 at 10 uA,
* 144 um2 against threshold mismatch
xm1_0 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_2 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_3 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* m2, sixteen units, K = 4
xm2_0 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_1 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_2 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_3 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_4 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_5 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_6 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_7 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_8 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_9 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_10 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_11 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_12 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_13 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_14 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_15 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sets 10 uA a branch at typical, 10.2 uA at the outputs at code 8
* drawn as 2 segments in series, each shortened for the head that
* it adds, so that the total stays that of one 59.6 um resistor
xr_0 nr nr_1 vss sky130_fd_pr__res_high_po w=2.85 l=29.17
xr_1 nr_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=29.17

* m1 and m2 cascodes, one 4 um finger per 2.5 uA like the bias diode
xm1c_0 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_1 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_2 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_3 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_0 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_1 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_2 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_3 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Each cascode bias is a diode at its cascodes' density over a resistor.
* The resistor drop goes as I R, which tracks the overdrive of every
* device biased by this constant-gm loop, so the margin above Vdsat holds
* from slow_cold to fast_hot.
* nmos cascode bias, m1 drain at about 0.22 V at typical
xmbn1 vbnc vbnc sbn1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drawn as 6 segments in series, with the total of one 180 um resistor
xrbn1_0 sbn1 sbn1_1 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn1_1 sbn1_1 sbn1_2 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn1_2 sbn1_2 sbn1_3 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn1_3 sbn1_3 sbn1_4 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn1_4 sbn1_4 sbn1_5 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn1_5 sbn1_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=29.07

* copy of the nmos bias current for the pmos bias
xmbn2 vbpc vbnc sbn2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drawn as 6 segments in series, with the total of one 180 um resistor
xrbn2_0 sbn2 sbn2_1 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn2_1 sbn2_1 sbn2_2 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn2_2 sbn2_2 sbn2_3 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn2_3 sbn2_3 sbn2_4 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn2_4 sbn2_4 sbn2_5 vss sky130_fd_pr__res_high_po w=0.69 l=29.07
xrbn2_5 sbn2_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=29.07

* power-down clamps
* vbn to vss, 1 um long like the pull-ups; leaks 23 pA from vbn
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbnc to vss, 1 um long like the pull-ups; leaks 23 pA from vbnc
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
