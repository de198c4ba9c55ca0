* gaibias trimmed output current

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8

vsupply vdd 0 {vdd}
vload vload 0 1.8
btemp ntemp 0 v=temper
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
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
op
let run_temp = v(ntemp)
set run_temp_text = "$&run_temp"

.endc

.include $ROOT/benches/trim_search.spice

.control

* measure at the run's own supply
alterparam code=$trimmed
reset
option temp=$run_temp_text
op

* prove the working state
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
  let current = i(vsrc$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end

foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  echo "iout_ua = $&current"
end

* the sources follow the sinks' code
foreach k 0 1 2 3 4 5 6 7
  let current = i(vsrc$k) * 1e6
  echo "isrc_ua = $&current"
end
.endc
.end
