* gaibias start-up with vbias or vcas held

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* vbias, vcas and vbias_filtered, each held at vss and at vdd
.control
set cases = ( 11 12 13 14 15 16 )
.endc

.include $ROOT/benches/startup_cases.spice
.end
