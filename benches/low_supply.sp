* gaibias lowest supply

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8

* The supply starts at vdd, which must be 1.8 V (signoff sim --at vdd=1.8),
* holds for 10 us and then falls at 0.5 mV/us, slowly enough that the
* outputs follow it.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 2.41m 0.6)
btemp ntemp 0 v=temper
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias
vload vload 0 1.8
vs0 load0 out0 0
vs1 load1 out1 0
vs2 load2 out2 0
vs3 load3 out3 0
vs4 load4 out4 0
vs5 load5 out5 0
vs6 load6 out6 0
vs7 load7 out7 0
xl0 load0 vload standard_load
xl1 load1 vload standard_load
xl2 load2 vload standard_load
xl3 load3 vload standard_load
xl4 load4 vload standard_load
xl5 load5 vload standard_load
xl6 load6 vload standard_load
xl7 load7 vload standard_load
vsink vsink 0 0
vsrc0 src0 sload0 0
vsrc1 src1 sload1 0
vsrc2 src2 sload2 0
vsrc3 src3 sload3 0
vsrc4 src4 sload4 0
vsrc5 src5 sload5 0
vsrc6 src6 sload6 0
vsrc7 src7 sload7 0
xsl0 sload0 vsink source_load
xsl1 sload1 vsink source_load
xsl2 sload2 vsink source_load
xsl3 sload3 vsink source_load
xsl4 sload4 vsink source_load
xsl5 sload5 vsink source_load
xsl6 sload6 vsink source_load
xsl7 sload7 vsink source_load

.control
set num_threads=1
op
if abs(v(vdd) - 1.8) gt 1e-6
  echo "the supply must start at 1.8 V: no figures"
  quit 1
end
let run_temp = v(ntemp)
set run_temp_text = "$&run_temp"

* the supply source's ramp must stay as it is
set keep_supply
.endc

.include $ROOT/benches/trim_search.spice

.control

* return to the run's own temperature
alterparam code=$trimmed
reset
option temp=$run_temp_text
op

* prove the working state at 1.8 V and keep each output's current
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
set nominals = ( )
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k)
  if current lt 5e-6 or current gt 20e-6
    let working = 0
  end
  set nominals = ( $nominals "$&current" )
end
if working eq 0
  echo "working state not reached at 1.8 V: no figures"
  quit 1
end

* Lower the supply in a transient. A DC sweep that fails to converge at one
* point restarts from zero and can land on a low-current state there, while
* the transient carries the working state down continuously.
option method=gear
save v(vdd) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
tran 1u 2.41m 0 1u

* read every point, and interpolate the supply where each output first
* leaves 1% of its 1.8 V current
let supply = v(vdd)
let points = length(supply)
let index = vector(points)
let holding = time le 10e-6
let failed = 0
set found = ( )
foreach slot 1 2 3 4 5 6 7 8
  let output = $slot - 1
  set k = "$&output"
  let nominal = $nominals[$slot]
  let deviation = abs(i(vs$k) / nominal - 1)
  if vecmax(deviation * holding) gt 1e-4
    echo "out$k moved from its operating point before the supply fell: no figures"
    let failed = 1
  end
  let outside = deviation gt 0.01
  let first = vecmin(index + points * (1 - outside))
  if first ge points
    echo "out$k stayed within 1% down to the end of the ramp: no figures"
    let failed = 1
  end
  if failed eq 0
    let before = first - 1
    let fraction = (0.01 - deviation[before]) / (deviation[first] - deviation[before])
    let lowest = supply[before] + fraction * (supply[first] - supply[before])
    set found = ( $found "$&lowest" )
  end
end
if failed ne 0
  quit 1
end
foreach lowest $found
  echo "vdd_min_v = $lowest"
end
.endc
.end
