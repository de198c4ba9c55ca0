* known-answer stand-in for the gaibias core

.param known_copy0=0 known_copy1=0 known_high0=0 known_high1=0 known_low0=0 known_low1=0 known_dead0=0
.param known_feed=0 known_feed_slope=0 known_dead_feed=0

* vbias and vcas are resistive loads; each output copies the vbias input
* current with a known gain, plus a known term above and below 1 V.
* vbias_filtered follows vbias through a resistor, as in the core. The feed
* copies half the input current with a known gain, plus a known slope from
* 0.6 V, and the gate branch a quarter of it.
.subckt gaibias_core vss vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 feed feed_gate
vsense vbias sense 0
rbias sense vss 60k
rcas vcas vss 160k
rfilter vbias vbias_filtered 300k
f0 out0 vss vsense {(1 - known_dead0) * (1 + known_copy0)}
f1 out1 vss vsense {1 + known_copy1}
f2 out2 vss vsense 1
f3 out3 vss vsense 1
f4 out4 vss vsense 1
f5 out5 vss vsense 1
f6 out6 vss vsense 1
f7 out7 vss vsense 1
b0 out0 vss i={known_high0} * max(v(out0) - 1, 0) + {known_low0} * min(v(out0) - 1, 0)
b1 out1 vss i={known_high1} * max(v(out1) - 1, 0) + {known_low1} * min(v(out1) - 1, 0)
ffeed feed vss vsense {(1 - known_dead_feed) * 0.5 * (1 + known_feed)}
bfeed feed vss i={known_feed_slope} * (v(feed) - 0.6)
ffeed_gate feed_gate vss vsense 0.25
.ends
