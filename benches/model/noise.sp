* gaibias output noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice

* code 8 on the trim pins and enable high through 1 kOhm, outputs into standard loads through 0 V sources
vsupply vdd 0 {vdd} ac 1
vload vload 0 1.8
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 {vdd}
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

* output 0 current as a voltage, 1 V per A
hsense sense 0 vs0 1

.control
set num_threads=1
op
let injector_gate = v(xdut.xstartup.gate)
if injector_gate gt 0.05 or i(vs0) lt 2e-6
  echo "working state not reached: no figures"
  quit 1
end

* output current noise, 10 points a decade
noise v(sense) vsupply dec 10 10 10meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
let points = length(onoise_spectrum)
echo "noise_points = $&points"
.endc
.end
