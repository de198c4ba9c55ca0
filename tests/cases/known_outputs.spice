* known-answer stand-in for the gaibias top

.param known_base=10u known_gain=1 known_supply_slope=0 known_ramp=0 known_idle=50u known_injector=0
.param known_r0=1e30 known_r1=1e30 known_r2=1e30 known_r3=1e30 known_r4=1e30 known_r5=1e30 known_r6=1e30 known_r7=1e30
.param known_high0=0 known_high1=0 known_low0=0 known_low1=0 known_extra0=0 known_dead0=0 known_stuck=0
.param known_dip=0 known_peak=0 known_peak_start=20u known_peak_stop=21u known_ramp_top=1.8
.param known_release_offset=1 known_release_slope=2 known_settle0=0 known_late_gate=0
.param known_knee0=0 known_knee1=0
.param known_src_gain=1 known_src_supply_slope=0 known_src_extra0=0 known_src_extra1=0 known_src_dead0=0
.param known_src_r0=1e30 known_src_r1=1e30 known_src_r2=1e30 known_src_r3=1e30 known_src_r4=1e30 known_src_r5=1e30 known_src_r6=1e30 known_src_r7=1e30
.param known_src_high0=0 known_src_high1=0 known_src_low0=0 known_src_low1=0
.param known_src_dip=0 known_src_settle0=0

* injector from vbp, off unless known_injector is set or vbp is forced more
* than known_release_offset above vdd, where its gate rises to vdd over 2 mV;
* from 30 us its gate also sits at known_late_gate
.subckt known_startup vdd vss vbp
binjector gate vss v=v(vdd) * {known_injector} + v(vdd) * min(max((v(vbp) - v(vdd) - {known_release_offset}) / 2m + 0.5, 0), 1) + {known_late_gate} * (time > 30u)
xinj vbp gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the reference's inner cascode bias node, for the start-up holds
.subckt known_reference vdd vss
rvbnc vbnc vss 100k
.ends

* each output sinks a trimmed base current plus a known voltage term, and
* out0 and out1 fall by 100% a volt below their knees
.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss vbp known_startup
xreference vdd vss known_reference
rvbpc vbpc vdd 100k
rvbias vbias vss 100k
rvcas vcas vss 100k
rfiltered vbias_filtered vss 100k
rvbn vbn vss 100k
rvbp vbp vdd 100k
bcode code vss v=(v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2)
bramp ramp vss v=(1 - {known_ramp} + {known_ramp} * min(v(vdd), {known_ramp_top}) / {known_ramp_top}) * (1 - {known_stuck} * (time > 1n))
bscale scale vss v={known_base * known_gain} * (24 + v(code)) / 32 * (1 + {known_supply_slope} * (v(vdd) - 1.8)) * v(ramp) * v(shape)
* a dip from 10 to 12 us, a peak from known_peak_start to known_peak_stop,
* and the current falling as vbp is forced more than 1 mV above vdd
bshape shape vss v=(1 - 0.5 * {known_dip} * (time > 10u) * (time < 12u)) * (1 + {known_peak} * (time > {known_peak_start}) * (time < {known_peak_stop})) * (1 - {known_release_slope} * max(v(vbp) - v(vdd) - 1m, 0))
bo0 out0 vss i=(1 - {known_dead0}) * (1 + {known_settle0} * (time > 30u)) * (v(scale) * (1 - max({known_knee0} - v(vdd), 0)) + {known_extra0} + (v(out0) - 1) / {known_r0} + {known_high0} * max(v(out0) - 1, 0) + {known_low0} * min(v(out0) - 1, 0))
bo1 out1 vss i=v(scale) * (1 - max({known_knee1} - v(vdd), 0)) + (v(out1) - 1) / {known_r1} + {known_high1} * max(v(out1) - 1, 0) + {known_low1} * min(v(out1) - 1, 0)
bo2 out2 vss i=v(scale) + (v(out2) - 1) / {known_r2}
bo3 out3 vss i=v(scale) + (v(out3) - 1) / {known_r3}
bo4 out4 vss i=v(scale) + (v(out4) - 1) / {known_r4}
bo5 out5 vss i=v(scale) + (v(out5) - 1) / {known_r5}
bo6 out6 vss i=v(scale) + (v(out6) - 1) / {known_r6}
bo7 out7 vss i=v(scale) + (v(out7) - 1) / {known_r7}

* Each source carries the trimmed base current from vdd, times
* known_src_gain and with a supply slope of its own, less a known term
* above and below 0.6 V. The sources also dip from 10 to 14 us.
bsource source vss v={known_base * known_src_gain} * (24 + v(code)) / 32 * (1 + {known_src_supply_slope} * (v(vdd) - 1.8)) * v(ramp) * v(shape) * (1 - 0.5 * {known_src_dip} * (time > 10u) * (time < 14u))
bq0 vdd src0 i=(1 - {known_src_dead0}) * (1 + {known_src_settle0} * (time > 30u)) * v(source) + {known_src_extra0} - (v(src0) - 0.6) / {known_src_r0} - {known_src_high0} * max(v(src0) - 0.6, 0) - {known_src_low0} * min(v(src0) - 0.6, 0)
bq1 vdd src1 i=v(source) + {known_src_extra1} - (v(src1) - 0.6) / {known_src_r1} - {known_src_high1} * max(v(src1) - 0.6, 0) - {known_src_low1} * min(v(src1) - 0.6, 0)
bq2 vdd src2 i=v(source) - (v(src2) - 0.6) / {known_src_r2}
bq3 vdd src3 i=v(source) - (v(src3) - 0.6) / {known_src_r3}
bq4 vdd src4 i=v(source) - (v(src4) - 0.6) / {known_src_r4}
bq5 vdd src5 i=v(source) - (v(src5) - 0.6) / {known_src_r5}
bq6 vdd src6 i=v(source) - (v(src6) - 0.6) / {known_src_r6}
bq7 vdd src7 i=v(source) - (v(src7) - 0.6) / {known_src_r7}

bidle vdd vss i={known_idle} * v(vdd) / 1.8
.ends
