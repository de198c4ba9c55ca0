* gaibias whole circuit against code and temperature

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* trim and enable pins through 1 kOhm, outputs into standard loads through 0 V sources
vsupply vdd 0 {vdd}
vload vload 0 1.8
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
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

* sources into standard source loads through 0 V sources
vsink vsink 0 0
vr0 src0 sload0 0
xsl0 sload0 vsink source_load
vr1 src1 sload1 0
xsl1 sload1 vsink source_load
vr2 src2 sload2 0
xsl2 sload2 vsink source_load
vr3 src3 sload3 0
xsl3 sload3 vsink source_load
vr4 src4 sload4 0
xsl4 sload4 vsink source_load
vr5 src5 sload5 0
xsl5 sload5 vsink source_load
vr6 src6 sload6 0
xsl6 sload6 vsink source_load
vr7 src7 sload7 0
xsl7 sload7 vsink source_load

.control
set num_threads=1
op
let supply = v(vdd)
set corner_supply = "$&supply"
set supply_text = $corner_supply

* codes 0, 8 and 15 at the corner
foreach code 0 8 15
  let rest = $code
  foreach bit 0 1 2 3
    let level = $supply_text * (rest - 2 * floor(rest / 2))
    alter vbit$bit dc = level
    let rest = floor(rest / 2)
  end
  op
  let injector_gate = v(xdut.xstartup.gate)
  let mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
  if injector_gate gt 0.05 or mean lt 2e-6
    echo "working state not reached: no figures"
    quit 1
  end
  echo "corner_code = $code"
  foreach k 0 1 2 3 4 5 6 7
    let current = i(vs$k)
    echo "corner_iout = $&current"
  end
  foreach k 0 1 2 3 4 5 6 7
    let current = i(vr$k)
    echo "corner_isrc = $&current"
  end
  let voltage = v(out0)
  echo "corner_vout = $&voltage"
end

* code 8 over temperature at the corner's supply
foreach code 8
  let rest = $code
  foreach bit 0 1 2 3
    let level = $supply_text * (rest - 2 * floor(rest / 2))
    alter vbit$bit dc = level
    let rest = floor(rest / 2)
  end
end
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op
  let injector_gate = v(xdut.xstartup.gate)
  let mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
  if injector_gate gt 0.05 or mean lt 2e-6
    echo "working state not reached: no figures"
    quit 1
  end
  let vbias = v(xdut.vbias)
  echo "drift_temp = $celsius"
  echo "drift_iout = $&mean"
  echo "drift_vbias = $&vbias"
end

* every code at 27 C and 1.8 V, and the code nearest 10 uA
option temp=27
alter vsupply dc=1.8
set supply_text = 1.8
set best_code = -1
set best_error = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach bit 0 1 2 3
    let level = $supply_text * (rest - 2 * floor(rest / 2))
    alter vbit$bit dc = level
    let rest = floor(rest / 2)
  end
  op
  let injector_gate = v(xdut.xstartup.gate)
  let mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
  if injector_gate gt 0.05 or mean lt 2e-6
    echo "working state not reached: no figures"
    quit 1
  end
  echo "table_code = $code"
  echo "table_iout = $&mean"
  let error = abs(mean - 10u)
  if error lt $best_error
    set best_error = "$&error"
    set best_code = $code
  end
end
echo "trim_code = $best_code"

* the chosen code over temperature at the corner's supply
alter vsupply dc=$corner_supply
set supply_text = $corner_supply
foreach code $best_code
  let rest = $code
  foreach bit 0 1 2 3
    let level = $supply_text * (rest - 2 * floor(rest / 2))
    alter vbit$bit dc = level
    let rest = floor(rest / 2)
  end
end
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op
  let injector_gate = v(xdut.xstartup.gate)
  let mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
  if injector_gate gt 0.05 or mean lt 2e-6
    echo "working state not reached: no figures"
    quit 1
  end
  echo "trimmed_temp = $celsius"
  echo "trimmed_iout = $&mean"
end
.endc
.end
