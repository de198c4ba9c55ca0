* known-answer stand-in for the trim block

.param known_unit=0.3125u known_low_error=0 known_high_error=0 known_dead=0

* Every unit carries a fixed current, the code's units into vbias and half
* as much into vcas, so code c gives (24 + c) units. known_low_error and
* known_high_error scale the codes 0 and 15, and known_dead stops m3.
.subckt gaibias_trim vdd vss en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas
bcode code vss v=(v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2)
bscale scale vss v=(1 + {known_low_error} * (v(code) < 0.5) + {known_high_error} * (v(code) > 14.5))
btrim vdd vbias i={known_unit} * (24 + v(code)) * v(scale)
bgate vdd vcas i={known_unit} * (24 + v(code)) * v(scale) / 2
bm3 vdd vbn i={known_unit} * 32 * (1 - {known_dead})
bbias vdd vbnc i={known_unit} * 8
rvbp vbp vdd 100k
rvbpc vbpc vdd 200k
.ends
