* gaibias start-up from a 10 us supply ramp

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* plain ramp, zero-current state and starved-cascode state, then the
* release point
.control
set cases = ( 0 1 2 )
set release_sweep
.endc

.include $ROOT/benches/startup_cases.spice
.end
