* gaibias power-down and wake-up

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8
.param changed=8

vsupply vdd 0 {vdd}
vload vload 0 1.8
xtrim trim0 trim1 trim2 trim3 trim_change high={vdd} before={code} after={changed} change=30u
xenable en enable_cycle high={vdd} fall=10u rise=60u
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

* Replicas of the six clamps, for their leakage with en high. The clamps sit
* in drawn cells whose extracted devices cannot be probed, so each replica
* has its clamp's size and junctions, its drain held at the node's voltage,
* and its own supply, so that it loads no node.
.include $ROOT/benches/clamp_replicas.spice
vreplica_supply replica_vdd 0 {vdd}
xreplicavbp xdut.vbp replica_vdd clamp_replica_p
xreplicavbpc xdut.vbpc replica_vdd clamp_replica_p
xreplicavbn xdut.vbn clamp_replica_n
xreplicavbnc xdut.vbnc clamp_replica_n
xreplicavbias xdut.vbias clamp_replica_n
xreplicavcas xdut.vcas clamp_replica_n

.control
set num_threads=1

* prove the working state at code 8
op
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
set finals8 = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vs$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set finals8 = ( $finals8 "$&final" )
end
set source_finals8 = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vsrc$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set source_finals8 = ( $source_finals8 "$&final" )
end
if working eq 0
  echo "working state not reached at code 8: no figures"
  quit 1
end

* A node missing from the netlist would be made here by its replica's source
* alone and would float, so each clamped node must sit inside the supply.
foreach node vbp vbpc vbn vbnc vbias vcas
  let level = v(xdut.$node)
  if level lt 0.1 or level gt v(vdd) - 0.1
    echo "$node is not at a working level: no figures"
    quit 1
  end
end

* add up the six clamp replicas' drain currents, junctions included
let leak_vbp = abs(i(v.xreplicavbp.vread))
let leak_vbpc = abs(i(v.xreplicavbpc.vread))
let leak_vbn = abs(i(v.xreplicavbn.vread))
let leak_vbnc = abs(i(v.xreplicavbnc.vread))
let leak_vbias = abs(i(v.xreplicavbias.vread))
let leak_vcas = abs(i(v.xreplicavcas.vread))
let leak = leak_vbp + leak_vbpc + leak_vbn + leak_vbnc + leak_vbias + leak_vcas
let mean_current = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)) / 8
let leak_na = leak * 1e9
let share = leak / mean_current * 100
set leak_text = "$&leak_na"
set share_text = "$&share"

* take the operating point at code 7, which differs from 8 in every bit
alterparam code=7
alterparam changed=7
reset
op
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
set finals7 = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vs$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set finals7 = ( $finals7 "$&final" )
end
set source_finals7 = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vsrc$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set source_finals7 = ( $source_finals7 "$&final" )
end
if working eq 0
  echo "working state not reached at code 7: no figures"
  quit 1
end

echo "clamp_leak_na = $leak_text"
echo "clamp_share_pct = $share_text"

* Run 0 cycles en at code 8. Run 1 also steps the code from 8 to 7 while
* en is low. en falls at 10 us and rises at 60 us.
foreach run 0 1
  alterparam code=8
  if $run eq 0
    alterparam changed=8
    set finals = ( $finals8 )
    set source_finals = ( $source_finals8 )
  else
    alterparam changed=7
    set finals = ( $finals7 )
    set source_finals = ( $source_finals7 )
  end
  reset

  * Use gear integration, because the trapezoidal rule rings on the output
  * currents for hundreds of microseconds after a fast edge.
  option method=gear
  save i(vsupply) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7) v(xdut.xstartup.gate)
  tran 20n 120u

  * average the supply and output currents over the last 20 us with en low
  meas tran off_supply_run$run avg i(vsupply) from=40u to=60u
  let off_idd = abs(off_supply_run{$run}) * 1e9
  echo "off_idd_na = $&off_idd"
  foreach k 0 1 2 3 4 5 6 7
    meas tran off_out{$k}_run$run avg i(vs$k) from=40u to=60u
    let off_current = abs(off_out{$k}_run{$run}) * 1e9
    echo "off_iout_na = $&off_current"
  end

  * Average each source over the same window. Each reading is preset to
  * 1 A, which no source carries, because a failed meas leaves its vector
  * as it was.
  foreach k 0 1 2 3 4 5 6 7
    let source_off = 1
    meas tran source_off avg i(vsrc$k) from=40u to=60u
    if source_off eq 1
      echo "no reading of src$k with en low: no figures"
      quit 1
    end
    let off_current = abs(source_off) * 1e9
    echo "off_isrc_na = $&off_current"
  end

  * Prove the working state at the end of the run. A run that ends outside
  * it reports the wake-up window's length for every output, a lower bound
  * of the wake-up time, and no peak.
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
    echo "run $run ends outside the working state"
  end

  * measure wake-up time and peak from the start of the en edge
  let asleep = (time ge 55u) * (time le 60u)
  let awake = time ge 60u
  foreach slot 1 2 3 4 5 6 7 8
    let output = $slot - 1
    set k = "$&output"
    let final = $finals[$slot]
    let threshold = 0.9 * final
    let current = i(vs$k)
    if working eq 0 or vecmax(current * asleep) ge threshold or vecmax(current * awake) lt threshold
      echo "wake_us = 60"
    else
      meas tran wake_out{$k}_run$run when i(vs$k)=threshold rise=1 td=60u
      let wake = (wake_out{$k}_run{$run} - 60e-6) * 1e6
      echo "wake_us = $&wake"
      let peak = vecmax(current * awake) / final * 100
      echo "wake_peak_pct = $&peak"
    end

    * compare the current at the end with the operating point
    let change = abs(current[last] / final - 1) * 100
    if $run eq 0
      echo "cycle_change_pct = $&change"
    else
      echo "code_change_pct = $&change"
    end
  end

  * measure each source's wake-up time in the same way
  foreach slot 1 2 3 4 5 6 7 8
    let output = $slot - 1
    set k = "$&output"
    let final = $source_finals[$slot]
    let threshold = 0.9 * final
    let current = i(vsrc$k)
    if working eq 0 or vecmax(current * asleep) ge threshold or vecmax(current * awake) lt threshold
      echo "src_wake_us = 60"
    else
      let source_wake = -1
      meas tran source_wake when i(vsrc$k)=threshold rise=1 td=60u
      if source_wake eq -1
        echo "no wake-up of src$k in run $run: no figures"
        quit 1
      end
      let wake = (source_wake - 60e-6) * 1e6
      echo "src_wake_us = $&wake"
    end
  end
end
.endc
.end
