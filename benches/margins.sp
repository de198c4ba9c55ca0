* gaibias device margins, schematic runs only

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

* Every block is drawn and extracted devices are renumbered, so no row reads
* this bench. make margins runs it with --schematic at the three corners and
* prints the drain voltage beyond saturation of the devices of every block,
* in mV, at both ends and the middle of the trim range. The pfets print
* |Vds| - |Vdsat|. The triode copy is meant to sit below its knee and prints
* its Vds over Vdsat instead.
.control
set num_threads=1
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
  let margin = (@m.xdut.xcore.xrb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_replica_bottom_code{$code}_mv = $&margin"
  let margin = (@m.xdut.xcore.xrc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrc.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_replica_cascode_code{$code}_mv = $&margin"
  let margin = (@m.xdut.xcore.xgate.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgate.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_gate_code{$code}_mv = $&margin"
  let ratio = @m.xdut.xcore.xcopy.msky130_fd_pr__nfet_01v8[vds] / @m.xdut.xcore.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
  echo "copy_vds_over_vdsat_code{$code} = $&ratio"
  foreach k 0 1 2 3 4 5 6 7
    let margin = (@m.xdut.xcore.xb{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xb{$k}.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    echo "margin_bottom{$k}_code{$code}_mv = $&margin"
    let margin = (@m.xdut.xcore.xc{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xc{$k}.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    echo "margin_cascode{$k}_code{$code}_mv = $&margin"
  end

  * the core's feed and gate branch for the source array
  let margin = (@m.xdut.xcore.xfb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xfb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_feed_bottom_code{$code}_mv = $&margin"
  let margin = (@m.xdut.xcore.xfc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xfc.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_feed_cascode_code{$code}_mv = $&margin"
  let margin = (@m.xdut.xcore.xgb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_gate_branch_bottom_code{$code}_mv = $&margin"
  let margin = (@m.xdut.xcore.xgc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgc.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_gate_branch_cascode_code{$code}_mv = $&margin"

  * the source array's replica, gate device, bottoms and cascodes
  let margin = (abs(@m.xdut.xsource.xrb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource.xrb.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "margin_source_replica_bottom_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xsource.xrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsource.xrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_source_replica_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xsource.xgate.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsource.xgate.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_source_gate_code{$code}_mv = $&margin"
  foreach k 0 1 2 3 4 5 6 7
    let margin = (abs(@m.xdut.xsource.xb{$k}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource.xb{$k}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
    echo "margin_source_bottom{$k}_code{$code}_mv = $&margin"
    let margin = (abs(@m.xdut.xsource.xc{$k}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsource.xc{$k}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
    echo "margin_source_cascode{$k}_code{$code}_mv = $&margin"
  end

  * the reference, its cascode bias and the pmos and trim mirror
  let margin = (abs(@m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m1_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m2_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm1c_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm1c_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m1_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xreference.xm2c_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreference.xm2c_0.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  echo "margin_m2_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m3_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m4_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xm3c_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xm3c_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m3_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xm4c_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xm4c_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  echo "margin_m4_cascode_code{$code}_mv = $&margin"
  let margin = (abs(@m.xdut.xtrim.xmbp_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtrim.xmbp_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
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

  * the current of one m1 unit, which the start-up's sense device copies,
  * over the pull-up current
  let pullup = abs(@m.xdut.xstartup.xpull.msky130_fd_pr__pfet_01v8[id])
  let sense_ratio = @m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[id] / pullup
  echo "sense_ratio_code{$code} = $&sense_ratio"
end
.endc
.end
