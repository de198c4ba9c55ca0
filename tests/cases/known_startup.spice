* known-answer stand-in for the start-up cell

.param known_share=1 known_gate=0 known_injector=3p known_injector_cascode=2p

* share and the injectors' gate at set fractions of the supply, and each
* injector a fixed current out of its pin
.subckt gaibias_startup vdd vss en vbn vbp vbpc
bshare share vss v={known_share} * v(vdd)
bgate gate vss v={known_gate} * v(vdd)
iinjector vbp vss {known_injector}
iinjector_cascode vbpc vss {known_injector_cascode}
rvbn vbn vss 1g
.ends
