* known-answer stand-in for the gaibias top in ac

.param known_base=10u known_low_gain=0.02 known_low_pole=1meg known_high_gain=0.03 known_high_pole=1meg
.param known_flat=0.01 known_injector=0 known_src_dead0=0

* injector, off unless known_injector is set
.subckt known_startup vdd vss
binjector gate vss v={known_injector} * v(vdd)
xinj vdd gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Output 0 follows a first-order low-pass copy of the supply and output 1 a
* first-order high-pass copy, each with a known gain and pole. The other
* outputs move by a known flat share of the supply.
.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss known_startup
* vbias at half and vbias_filtered at a quarter of the supply
rvbiastop vdd vbias 100k
rvbias vbias vss 100k
rfilteredtop vdd vbias_filtered 300k
rfiltered vbias_filtered vss 100k
rlow vdd low 1k
clow low vss {1 / (6.283185307 * 1k * known_low_pole)}
chigh vdd high {1 / (6.283185307 * 1k * known_high_pole)}
rhigh high vss 1k
bo0 out0 vss i={known_base} * (1 + {known_low_gain} * (v(low) - {vdd}))
bo1 out1 vss i={known_base} * (1 + {known_high_gain} * v(high))
bo2 out2 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bo3 out3 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bo4 out4 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bo5 out5 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bo6 out6 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bo7 out7 vss i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))

* Source 0 follows the high-pass copy and source 1 the low-pass copy, the
* other way round from the outputs, and the rest move by the flat share.
bq0 vdd src0 i=(1 - {known_src_dead0}) * {known_base} * (1 + {known_high_gain} * v(high))
bq1 vdd src1 i={known_base} * (1 + {known_low_gain} * (v(low) - {vdd}))
bq2 vdd src2 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bq3 vdd src3 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bq4 vdd src4 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bq5 vdd src5 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bq6 vdd src6 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
bq7 vdd src7 i={known_base} * (1 + {known_flat} * (v(vdd) - {vdd}))
.ends
