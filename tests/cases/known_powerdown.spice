* known-answer stand-in for the gaibias top with en

.param known_base=10u known_idle=50u known_off_idle=0 known_injector=0 known_dead0=0
.param known_tau=2u known_tau0=2u known_tau1=2u known_bump1=0 known_drift0=0
.param known_off0=0 known_off1=0 known_stuck=0 known_ignore_en=0 known_latch=0
.param known_src_tau0=2u known_src_tau1=2u known_src_bump0=0 known_src_off0=0 known_src_off1=0 known_src_ignore_en=0 known_src_dead0=0

* injector, off unless known_injector is set
.subckt known_startup vdd vss
binjector gate vss v={known_injector} * v(vdd)
xinj vdd gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* state from 0 (off) to 1 (working): follows en up with time constant tau
* and down within 10 ns, or stays at 1 with ignore set
.subckt known_state vdd vss en state tau=2u ignore=0
btarget target vss v=min(max(v(en) / v(vdd), {ignore}), 1) * (1 - {known_stuck} * (time > 30u))
bcharge vss state i=1p * (v(target) - v(state)) / (v(target) > v(state) ? {tau} : 10n)
cstate state vss 1p
.ends

.subckt gaibias vdd vss en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7
xstartup vdd vss known_startup

* the six clamped nodes, each held at a known level through 100 kOhm
vbpbias vbpbias vss 1.0
rvbp vbp vbpbias 100k
vbpcbias vbpcbias vss 1.2
rvbpc vbpc vbpcbias 100k
vbnbias vbnbias vss 0.7
rvbn vbn vbnbias 100k
vbncbias vbncbias vss 0.5
rvbnc vbnc vbncbias 100k
vbiasbias vbiasbias vss 0.6
rvbias vbias vbiasbias 100k
vcasbias vcasbias vss 0.9
rvcas vcas vcasbias 100k

* output 0 and output 1 have their own wake-up, the rest share one
xstate0 vdd vss en state0 known_state tau={known_tau0} ignore={known_ignore_en}
xstate1 vdd vss en state1 known_state tau={known_tau1} ignore={known_ignore_en}
xstate vdd vss en state known_state tau={known_tau} ignore={known_ignore_en}

* the sources have wake-ups of their own, source 0 and source 1 apart
xsourcestate0 vdd vss en sourcestate0 known_state tau={known_src_tau0} ignore={known_src_ignore_en}
xsourcestate1 vdd vss en sourcestate1 known_state tau={known_src_tau1} ignore={known_src_ignore_en}
xsourcestate vdd vss en sourcestate known_state tau={known_tau} ignore={known_src_ignore_en}

* The code is read from the pins. With known_latch set, the outputs keep
* the code that they had at time zero for about a second.
bcode code vss v=(v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2)
bheld vss held i=1m * (v(code) - v(held))
cheld held vss {1m * (1n + known_latch)}
bscale scale vss v={known_base} * (24 + v(held)) / 32

bo0 out0 vss i=(1 - {known_dead0}) * v(scale) * v(state0) * (1 - {known_drift0} * (time > 60u)) + {known_off0}
bo1 out1 vss i=v(scale) * (v(state1) + 4 * {known_bump1} * v(state1) * (1 - v(state1))) + {known_off1}
bo2 out2 vss i=v(scale) * v(state)
bo3 out3 vss i=v(scale) * v(state)
bo4 out4 vss i=v(scale) * v(state)
bo5 out5 vss i=v(scale) * v(state)
bo6 out6 vss i=v(scale) * v(state)
bo7 out7 vss i=v(scale) * v(state)

* each source carries its output's current from vdd
bq0 vdd src0 i=(1 - {known_src_dead0}) * v(scale) * (v(sourcestate0) + 4 * {known_src_bump0} * v(sourcestate0) * (1 - v(sourcestate0))) + {known_src_off0}
bq1 vdd src1 i=v(scale) * v(sourcestate1) + {known_src_off1}
bq2 vdd src2 i=v(scale) * v(sourcestate)
bq3 vdd src3 i=v(scale) * v(sourcestate)
bq4 vdd src4 i=v(scale) * v(sourcestate)
bq5 vdd src5 i=v(scale) * v(sourcestate)
bq6 vdd src6 i=v(scale) * v(sourcestate)
bq7 vdd src7 i=v(scale) * v(sourcestate)

bidle vdd vss i={known_idle} * v(state) + {known_off_idle}
.ends
