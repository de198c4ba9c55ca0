* gaibias loop stability

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8
.param added=0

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

* The reference is drawn and its devices cannot be probed, so m2's branch
* is read from a replica of its resistor, its top held at nr's voltage by a
* voltage-controlled source; m1 carries the same current through the
* one-to-one mirror.
.include $ROOT/benches/reference_resistor.spice
ereplica replica_drive 0 xdut.xreference.nr 0 1
vreplica replica_drive replica_top 0
xreplica replica_top 0 reference_resistor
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

* ac injection at the replica loop's nodes, dc addition into m1's branch
iinjvbias 0 xdut.vbias dc 0 ac 0
iinjvcas 0 xdut.vcas dc 0 ac 0
iaddvbn 0 xdut.vbn dc 0 pwl(0 0 5u 0 15u {added} 60u {added})

.control
set num_threads=1
op
let run_temp = v(ntemp)
set run_temp_text = "$&run_temp"

.endc

.include $ROOT/benches/trim_search.spice

.control

* return to the run's own temperature and supply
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
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end

* read m1's current, 1% of which the loop-gain run adds at vbn
let m1_current = i(vreplica)
let added = 0.01 * m1_current
set added_text = "$&added"

* A net missing from the netlist would be made here by its injector alone and
* would float, so each injected node must sit inside the supply.
foreach node vbias vcas
  let level = v(xdut.$node)
  if level lt 0.1 or level gt v(vdd) - 0.1
    echo "$node is not at a working level: no figures"
    quit 1
  end
end

* inject 1 A at each node in turn, so the node voltage reads as impedance
set peakings = ( )
set impedances = ( )
foreach node vbias vcas
  alter iinj$node acmag=1
  ac dec 100 1k 1g
  alter iinj$node acmag=0
  let response = mag(v(xdut.$node))
  let low = response[0]
  if low lt 100 or low gt 100e6
    echo "$node has no plausible impedance: no figures"
    quit 1
  end
  let peaking = 20 * log10(vecmax(response) / low)
  let impedance = low / 1000
  set peakings = ( $peakings "$&peaking" )
  set impedances = ( $impedances "$&impedance" )
end

* Add 1% of m1's current into vbn as a ramp in a transient run, so that the
* circuit follows its working state. A fresh operating point with the added
* current can land on a state that exists only because of it, with vbn held
* up by the added current while the reference is off (seen at ff, 125 C,
* 1.62 V).
alterparam added=$added_text
reset
option temp=$run_temp_text
option method=gear
save i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) v(xdut.xstartup.gate)
tran 50n 60u
let injector_gate = v(xdut.xstartup.gate)
let last = length(injector_gate) - 1
let working = injector_gate[last] lt 0.05
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k)
  let current_ua = current[last] * 1e6
  if current_ua lt 5 or current_ua gt 20
    let working = 0
  end
end
if working eq 0
  echo "working state lost with the added current: no figures"
  quit 1
end
let total = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
meas tran before find total at=4u
meas tran late find total at=50u
meas tran moved_mean find total at=60u
* the added current must have settled, to 0.01% of the output, by 50 us
if abs(moved_mean / late - 1) gt 1e-4
  echo "output still moving at the end of the run: no figures"
  quit 1
end
let sensitivity = (moved_mean / before - 1) / 0.01
let loop_gain = sensitivity / (1 + sensitivity)

* print the figures
foreach peaking $peakings
  echo "peaking_db = $peaking"
end
foreach impedance $impedances
  echo "impedance_kohm = $impedance"
end
echo "output_sensitivity = $&sensitivity"
echo "loop_gain = $&loop_gain"
.endc
.end
