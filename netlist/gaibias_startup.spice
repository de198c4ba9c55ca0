* gaibias start-up

.subckt gaibias_startup vdd vss en vbn vbp vbpc

* enable inverter, 0.5 um long so that its off pfet leaks under 1 pA
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* zero-current detector
* A long pull-up gated by vbn feeds a diode, and a mirror of the diode at
* twice its current holds share low while vbn is near vss, where neither
* side of the discriminator conducts. One m1 unit takes the pull-up's
* current as vbn rises. A full-swing pull-down here held the injector on
* too long at ss, -40 C and 1.98 V, and the outputs overshot.
xsense zero vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull zero vbn pullsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cut the pull-up's current into the diode with en low
xpullen pullsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzerodiode zero zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdefault share zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* share discriminator
* Two mirror units with their cascodes source a sixteenth of m1's current,
* and only once vbpc has started the cascodes. Against them a degenerated
* m1 unit sinks its own current, which the resistor cuts as the current
* rises, the same law that sets the reference. The two cross at about 0.41
* of the working current at every corner, and share rises there.
xcopy_0 copy_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcopy_1 copy_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcopyc_0 share vbpc copy_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xcopyc_1 share vbpc copy_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xdegen share vbn degen vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 248 kOhm of res_high_po puts the crossing near 0.41, drawn as 21 equal
* segments in series. Each segment adds two contact heads, so 21 segments
* of 23.94 um have the resistance of 525 um in one piece.
xrdegen_0 degen rdegen_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_1 rdegen_1 rdegen_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_2 rdegen_2 rdegen_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_3 rdegen_3 rdegen_4 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_4 rdegen_4 rdegen_5 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_5 rdegen_5 rdegen_6 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_6 rdegen_6 rdegen_7 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_7 rdegen_7 rdegen_8 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_8 rdegen_8 rdegen_9 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_9 rdegen_9 rdegen_10 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_10 rdegen_10 rdegen_11 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_11 rdegen_11 rdegen_12 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_12 rdegen_12 rdegen_13 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_13 rdegen_13 rdegen_14 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_14 rdegen_14 rdegen_15 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_15 rdegen_15 rdegen_16 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_16 rdegen_16 rdegen_17 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_17 rdegen_17 rdegen_18 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_18 rdegen_18 rdegen_19 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_19 rdegen_19 rdegen_20 vss sky130_fd_pr__res_high_po w=0.69 l=23.94
xrdegen_20 rdegen_20 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.94

* injector gate, nor of share and enb
* 1 um long to limit the crowbar current while share passes mid-supply
xnorp1 norsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorp2 gate share norsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn1 gate share vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injectors
* The vbp injector is 16 um long, so that the mirror's charge follows it and
* the outputs do not overshoot after release. The vbpc injector starts the
* cascodes together with vbp, so that vbp is never pulled far below its
* working level while the cascodes are still cut off.
xinj vbp gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinjcas vbpc gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
