* gaibias start-up with vbp or vbpc held

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* vbp, then vbpc, held at vss and at vdd
.control
set cases = ( 3 4 5 6 )
.endc

.include $ROOT/benches/startup_cases.spice
.end
