* known-answer stand-in for the gaibias loops

.param known_q_vbias=0.5 known_q_vcas=0.5 known_r=1.5 known_injector=0

* injector, off unless known_injector is set
.subckt known_startup vdd vss
binjector gate vss v={known_injector} * v(vdd)
xinj vdd gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* m1 as four diode units on a fixed 5 uA feed, so current added at vbn all flows in m1
.subckt known_reference vdd vss vbn share
ifeed vdd vbn 5u
xm1_0 vbn vbn m1source vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_1 vbn vbn m1source vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2 vbn vbn m1source vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_3 vbn vbn m1source vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm1 m1source vss 0
bshare share vss v=1 + {known_r} * (i(vm1) / 5u - 1)

* nr carries m1's current through a copy of the reference resistor, as m2's
* branch does in the reference
fnr vss nr vm1 1
xresistor nr vss reference_resistor
.ends

* node of a second-order low-pass impedance, 1 kOhm at dc, 1 MHz, quality q
.subckt known_node node vss q=0.5
vsense node middle 0
elevel middle level output vss 1
vlevel level vss 0.6
hdrive drive vss vsense 1k
rdamp drive inner {6283.1853 / q}
lseries inner output 1m
cshunt output vss 25.330296p
.ends

* each output sinks a trimmed 10 uA scaled by the reference's share
.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss known_startup
xreference vdd vss vbn share known_reference
xvbias vbias vss known_node q={known_q_vbias}
xvcas vcas vss known_node q={known_q_vcas}
bcode code vss v=(v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2)
bscale scale vss v=10u * (24 + v(code)) / 32 * v(share)
bo0 out0 vss i=v(scale)
bo1 out1 vss i=v(scale)
bo2 out2 vss i=v(scale)
bo3 out3 vss i=v(scale)
bo4 out4 vss i=v(scale)
bo5 out5 vss i=v(scale)
bo6 out6 vss i=v(scale)
bo7 out7 vss i=v(scale)
.ends
