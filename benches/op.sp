* gaibias operating point at the nominal code

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8

vsupply vdd 0 {vdd}
vload vload 0 1.8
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

* prove the working state
let injector = @m.xdut.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
let working = abs(injector) lt 1e-7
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

* print output currents and voltages
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  let voltage = v(out$k)
  echo "iout_ua = $&current"
  echo "vout_v = $&voltage"
end

* print source currents and voltages
foreach k 0 1 2 3 4 5 6 7
  let current = i(vsrc$k) * 1e6
  let voltage = v(src$k)
  echo "isrc_ua = $&current"
  echo "vsrc_v = $&voltage"
end
let injector_na = abs(injector) * 1e9
echo "injector_na = $&injector_na"

* compare the current of one m1 unit, which the sense device copies, with
* the pull-up current
let pullup = abs(@m.xdut.xstartup.xpull.msky130_fd_pr__pfet_01v8[id])
let sense_ratio = @m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[id] / pullup
echo "sense_ratio = $&sense_ratio"

* print drain voltages beyond saturation, in mV, for the reference, its
* cascode bias and the trim mirror at the nominal code and at both ends.
* The core's devices are drawn, so their margins come from the margins
* bench on the schematic.
foreach code 8 0 15
  alterparam code=$code
  reset
  op
  let injector = @m.xdut.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
  let working = abs(injector) lt 1e-7
  foreach k 0 1 2 3 4 5 6 7
    if i(vs$k) lt 2.5e-6 or i(vsrc$k) lt 2.5e-6
      let working = 0
    end
  end
  if working eq 0
    echo "working state not reached at code $code: no figures"
    quit 1
  end
  let margin = (abs(@m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m1_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m2_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm1c_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm1c_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m1_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm2c_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm2c_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m2_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m3_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m4_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm3c_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm3c_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m3_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm4c_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm4c_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m4_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xmbp_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xmbp_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_bias_source_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xmbn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xmbn2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_bias_nmos_copy_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xurn_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xurn_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_fixed_unit_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xcrn_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xcrn_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_fixed_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xugn_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xugn_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_gate_unit_code{$code}_mv = $&margin"
  if $code eq 15
    let margin = (abs(@m.xdut.xtrim.xur0_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xur0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit0_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xcr0_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xcr0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit0_cascode_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xug0_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xug0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit0_gate_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xur1_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xur1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit1_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xcr1_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xcr1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit1_cascode_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xug1_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xug1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit1_gate_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xur2_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xur2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit2_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xcr2_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xcr2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit2_cascode_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xug2_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xug2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit2_gate_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xur3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xur3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit3_unit_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xcr3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xcr3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit3_cascode_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xtrim.xug3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xug3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_bit3_gate_unit_code{$code}_mv = $&margin"
  end
end
.endc
.end
