* gaibias power-down on slow en edges

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8

vsupply vdd 0 {vdd}
vload vload 0 1.8
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable en enable_cycle high={vdd} fall=10u rise=260u edge=200u
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias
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

* prove the working state
op
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
set finals = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vs$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set finals = ( $finals "$&final" )
end
set source_finals = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vsrc$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set source_finals = ( $source_finals "$&final" )
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end

* en falls from 10 to 210 us and rises from 260 to 460 us
option method=gear
save i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7) v(xdut.xstartup.gate)
tran 50n 520u

* Prove the working state at the end. A run that ends outside it prints
* the change of every output and no peak, because a circuit that never
* wakes never peaks.
let injector_gate = v(xdut.xstartup.gate)
let last = length(injector_gate) - 1
let working = injector_gate[last] lt 0.05
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k)
  let current_ua = current[last] * 1e6
  if current_ua lt 5 or current_ua gt 20
    let working = 0
  end
  let current = i(vsrc$k)
  let current_ua = current[last] * 1e6
  if current_ua lt 5 or current_ua gt 20
    let working = 0
  end
end
if working eq 0
  echo "run ends outside the working state"
end

* compare the peak and the end with the operating point
foreach slot 1 2 3 4 5 6 7 8
  let output = $slot - 1
  set k = "$&output"
  let final = $finals[$slot]
  let current = i(vs$k)
  let change = abs(current[last] / final - 1) * 100
  echo "change_pct = $&change"
  if working ne 0
    let peak = vecmax(current) / final * 100
    echo "peak_pct = $&peak"
  end
end
if working ne 0
  foreach slot 1 2 3 4 5 6 7 8
    let output = $slot - 1
    set k = "$&output"
    let final = $source_finals[$slot]
    let current = i(vsrc$k)
    let peak = vecmax(current) / final * 100
    echo "src_peak_pct = $&peak"
  end
end
.endc
.end
