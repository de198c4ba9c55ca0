* known-answer stand-in for the gaibias source array

.param known_copy0=0 known_copy1=0 known_high0=0 known_high1=0 known_low0=0 known_low1=0 known_dead0=0

* vbiasp and vcasp are resistive loads from vdd; each source copies twice
* the current out of vbiasp with a known gain, plus a known slope above and
* below 0.6 V.
.subckt gaibias_source vdd vss en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7
vsense vdd sense 0
rbias sense vbiasp 60k
rcas vdd vcasp 160k
f0 vdd src0 vsense {2 * (1 - known_dead0) * (1 + known_copy0)}
f1 vdd src1 vsense {2 * (1 + known_copy1)}
f2 vdd src2 vsense 2
f3 vdd src3 vsense 2
f4 vdd src4 vsense 2
f5 vdd src5 vsense 2
f6 vdd src6 vsense 2
f7 vdd src7 vsense 2
b0 vdd src0 i={known_high0} * max(v(src0) - 0.6, 0) + {known_low0} * min(v(src0) - 0.6, 0)
b1 vdd src1 i={known_high1} * max(v(src1) - 0.6, 0) + {known_low1} * min(v(src1) - 0.6, 0)
.ends
