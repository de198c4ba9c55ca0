* gaibias start-up with vbn or vbnc held

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* vbn, then vbnc, held at vss and at vdd
.control
set cases = ( 7 8 9 10 )
.endc

.include $ROOT/benches/startup_cases.spice
.end
