* gaibias supply rejection

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8
.param load_on_vdd=0

vsupply vdd 0 dc {vdd} ac 1
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias

* The loads' own supply is quiet, unless load_on_vdd puts the supply's
* ripple on it as well, as on a chip whose peripherals share vdd.
bload vload 0 v=1.8 + {load_on_vdd} * (v(vdd) - {vdd})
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

* sweep the supply's ripple, 20 points a decade
ac dec 20 10 100meg
let frequency = real(frequency)
let points = length(frequency)
if points ne 141
  echo "sweep incomplete ($&points points): no figures"
  quit 1
end

* Read the ripple of the replica's vbias and of the output gates at 1 MHz,
* in mV/V. A missing node is an ngspice error, which voids the run, and the
* vector is dropped first so that no earlier value stands in for it.
let ripple = mag(v(xdut.vbias))
let vbias_ripple = ripple[100] * 1000
unlet ripple
let ripple = mag(v(xdut.vbias_filtered))
let filtered_ripple = ripple[100] * 1000

* Read each output's current change per volt of supply, in %/V, at 10 Hz
* (the dc figure), 100 kHz, 1 MHz and 10 MHz, and its peak over the sweep.
* The decade points fall on the grid, at indices 0, 80, 100 and 120.
foreach slot 1 2 3 4 5 6 7 8
  let output = $slot - 1
  set k = "$&output"
  let final = $finals[$slot]
  let rejection = mag(i(vs$k)) / final * 100
  let value = rejection[0]
  echo "psr_dc = $&value"
  let value = rejection[80]
  echo "psr_100khz = $&value"
  let value = rejection[100]
  echo "psr_1mhz = $&value"
  let value = rejection[120]
  echo "psr_10mhz = $&value"
  let value = vecmax(rejection)
  echo "psr_peak = $&value"
  if $k eq 0
    let psr_out0 = rejection
  end
end

* read each source in the same way, with its load on the quiet vsink
foreach slot 1 2 3 4 5 6 7 8
  let output = $slot - 1
  set k = "$&output"
  let final = $source_finals[$slot]
  let rejection = mag(i(vsrc$k)) / final * 100
  let value = rejection[0]
  echo "src_psr_dc = $&value"
  let value = rejection[100]
  echo "src_psr_1mhz = $&value"
  let value = rejection[120]
  echo "src_psr_10mhz = $&value"
  let value = vecmax(rejection)
  echo "src_psr_peak = $&value"
end

echo "vbias_ripple_mv = $&vbias_ripple"
echo "filtered_ripple_mv = $&filtered_ripple"
wrdata psr_out0.txt psr_out0
.endc
.end
