* gaibias trim mirror
* Typed out by scripts/trim_netlist.py; edit the script, not this file.

.subckt gaibias_trim vdd vss vbp vbpc trim0 trim1 trim2 trim3 vbias vcas

* Every unit is its own instance of one size, so that each lies in the
* same model bin as the reference mirror and draws its own mismatch.
* Units run in weak inversion for headroom at slow_cold. Gate units are
* half width and feed the gate device of the cascode generator.
* Switches sit below the cascodes, so their drop never reaches a unit.
* They are 1 um long to keep their leakage at fast_hot out of vbias.

* bit inverters, active-high pins
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed units, 24 units
xurn_0 urn_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_0 vbias vbpc urn_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_1 urn_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_1 vbias vbpc urn_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_2 urn_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_2 vbias vbpc urn_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_3 urn_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_3 vbias vbpc urn_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_4 urn_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_4 vbias vbpc urn_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_5 urn_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_5 vbias vbpc urn_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_6 urn_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_6 vbias vbpc urn_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_7 urn_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_7 vbias vbpc urn_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_8 urn_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_8 vbias vbpc urn_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_9 urn_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_9 vbias vbpc urn_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_10 urn_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_10 vbias vbpc urn_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_11 urn_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_11 vbias vbpc urn_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_12 urn_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_12 vbias vbpc urn_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_13 urn_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_13 vbias vbpc urn_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_14 urn_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_14 vbias vbpc urn_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_15 urn_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_15 vbias vbpc urn_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_16 urn_16 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_16 vbias vbpc urn_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_17 urn_17 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_17 vbias vbpc urn_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_18 urn_18 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_18 vbias vbpc urn_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_19 urn_19 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_19 vbias vbpc urn_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_20 urn_20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_20 vbias vbpc urn_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_21 urn_21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_21 vbias vbpc urn_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_22 urn_22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_22 vbias vbpc urn_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xurn_23 urn_23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcrn_23 vbias vbpc urn_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xugn_0 ugn_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_0 vcas vbpc ugn_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_1 ugn_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_1 vcas vbpc ugn_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_2 ugn_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_2 vcas vbpc ugn_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_3 ugn_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_3 vcas vbpc ugn_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_4 ugn_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_4 vcas vbpc ugn_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_5 ugn_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_5 vcas vbpc ugn_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_6 ugn_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_6 vcas vbpc ugn_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_7 ugn_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_7 vcas vbpc ugn_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_8 ugn_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_8 vcas vbpc ugn_8 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_9 ugn_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_9 vcas vbpc ugn_9 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_10 ugn_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_10 vcas vbpc ugn_10 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_11 ugn_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_11 vcas vbpc ugn_11 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_12 ugn_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_12 vcas vbpc ugn_12 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_13 ugn_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_13 vcas vbpc ugn_13 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_14 ugn_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_14 vcas vbpc ugn_14 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_15 ugn_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_15 vcas vbpc ugn_15 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_16 ugn_16 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_16 vcas vbpc ugn_16 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_17 ugn_17 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_17 vcas vbpc ugn_17 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_18 ugn_18 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_18 vcas vbpc ugn_18 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_19 ugn_19 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_19 vcas vbpc ugn_19 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_20 ugn_20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_20 vcas vbpc ugn_20 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_21 ugn_21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_21 vcas vbpc ugn_21 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_22 ugn_22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_22 vcas vbpc ugn_22 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xugn_23 ugn_23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcgn_23 vcas vbpc ugn_23 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* trim0, 1 unit
xur0_0 ur0_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr0_0 dr0 vbpc ur0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xsr0 vbias trimb0 dr0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xug0_0 ug0_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg0_0 dg0 vbpc ug0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsg0 vcas trimb0 dg0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim1, 2 units
xur1_0 ur1_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr1_0 dr1 vbpc ur1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur1_1 ur1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr1_1 dr1 vbpc ur1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xsr1 vbias trimb1 dr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xug1_0 ug1_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg1_0 dg1 vbpc ug1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug1_1 ug1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg1_1 dg1 vbpc ug1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsg1 vcas trimb1 dg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim2, 4 units
xur2_0 ur2_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr2_0 dr2 vbpc ur2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur2_1 ur2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr2_1 dr2 vbpc ur2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur2_2 ur2_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr2_2 dr2 vbpc ur2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur2_3 ur2_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr2_3 dr2 vbpc ur2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xsr2 vbias trimb2 dr2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xug2_0 ug2_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg2_0 dg2 vbpc ug2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug2_1 ug2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg2_1 dg2 vbpc ug2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug2_2 ug2_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg2_2 dg2 vbpc ug2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug2_3 ug2_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg2_3 dg2 vbpc ug2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsg2 vcas trimb2 dg2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim3, 8 units
xur3_0 ur3_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_0 dr3 vbpc ur3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_1 ur3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_1 dr3 vbpc ur3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_2 ur3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_2 dr3 vbpc ur3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_3 ur3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_3 dr3 vbpc ur3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_4 ur3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_4 dr3 vbpc ur3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_5 ur3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_5 dr3 vbpc ur3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_6 ur3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_6 dr3 vbpc ur3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xur3_7 ur3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xcr3_7 dr3 vbpc ur3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xsr3 vbias trimb3 dr3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xug3_0 ug3_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_0 dg3 vbpc ug3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_1 ug3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_1 dg3 vbpc ug3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_2 ug3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_2 dg3 vbpc ug3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_3 ug3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_3 dg3 vbpc ug3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_4 ug3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_4 dg3 vbpc ug3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_5 ug3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_5 dg3 vbpc ug3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_6 ug3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_6 dg3 vbpc ug3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xug3_7 ug3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcg3_7 dg3 vbpc ug3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsg3 vcas trimb3 dg3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
