* gaibias device parameters on the schematic

.include $SIGNOFF_HEADER
.include $ROOT/netlist/gaibias_startup.spice
.include $ROOT/netlist/gaibias_reference.spice
.include $ROOT/netlist/gaibias_trim.spice
.include $ROOT/netlist/gaibias_core.spice
.include $ROOT/netlist/gaibias_source.spice
.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* Extracted devices are renumbered, so their small-signal parameters and
* noise shares come from the schematic, whose dc bias is theirs. Code 8,
* out0 into a standard load, the sources into theirs.
vsupply vdd 0 {vdd} ac 1
vload vload 0 1.8
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code=8
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias
vs0 load0 out0 0
xl0 load0 vload standard_load
xl1 out1 vload standard_load
xl2 out2 vload standard_load
xl3 out3 vload standard_load
xl4 out4 vload standard_load
xl5 out5 vload standard_load
xl6 out6 vload standard_load
xl7 out7 vload standard_load
vsink vsink 0 0
xsl0 src0 vsink source_load
xsl1 src1 vsink source_load
xsl2 src2 vsink source_load
xsl3 src3 vsink source_load
xsl4 src4 vsink source_load
xsl5 src5 vsink source_load
xsl6 src6 vsink source_load
xsl7 src7 vsink source_load
hsense sense 0 vs0 1

.control
set num_threads=1
* the trim unit's gm over its current at the corner
op
if v(xdut.xstartup.gate) gt 0.05 or i(vs0) lt 2e-6
  echo "working state not reached: no figures"
  quit 1
end
let unit_gm_id = abs(@m.xdut.xtrim.xurn_0.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xtrim.xurn_0.msky130_fd_pr__pfet_01v8_lvt[id])
echo "unit_gm_id = $&unit_gm_id"

* the reference resistor's thermal noise at out0, 1 kHz, both segments
noise v(sense) vsupply dec 1 1k 1k 1
setplot noise1
let resistor = sqrt(onoise_r.xdut.xreference.xr_0.rbody_thermal ^ 2 + onoise_r.xdut.xreference.xr_1.rbody_thermal ^ 2)
let resistor_pa = resistor * 1e12
echo "resistor_noise_pa = $&resistor_pa"
setplot op1

foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op

  * prove the working state
  if v(xdut.xstartup.gate) gt 0.05 or i(vs0) lt 2e-6
    echo "working state not reached at $celsius C"
    quit 1
  end

  * m1 and m2 gm
  let m1_gm = 4 * @m.xdut.xreference.xm1_0.msky130_fd_pr__nfet_01v8[gm]
  let m2_gm = 16 * @m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[gm]
  let m2_gmb = 16 * @m.xdut.xreference.xm2_0.msky130_fd_pr__nfet_01v8[gmbs]
  echo "device_temp = $celsius"
  echo "m1_gm = $&m1_gm"
  echo "m2_gm = $&m2_gm"
  echo "m2_gmb = $&m2_gmb"
end

.endc
.end
