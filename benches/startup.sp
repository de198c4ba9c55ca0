* gaibias start-up from a 10 us supply ramp

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8
.param hold=0

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 gaibias
vload vload 0 1.8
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

* hold vbn and vbp at zero current until the ramp ends, vbpc left free
vholdn holdn 0 pwl(0 {1.8 * hold} 10u {1.8 * hold} 10.001u 0)
vholdp holdp 0 pwl(0 {1.98 * (1 - hold)} 10u {1.98 * (1 - hold)} 10.001u 1.98)
rholdn holdn gn 1k
rholdp holdp gp 1k
xclampn xdut.vbn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp xdut.vbp gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* take the operating-point currents, the reference for t90
op
let injector = @m.xdut.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
let working = abs(injector) lt 1e-7
set finals = ( )
foreach k 0 1 2 3 4 5 6 7
  let final = i(vs$k)
  if final lt 5e-6 or final gt 20e-6
    let working = 0
  end
  set finals = ( $finals "$&final" )
end
* A working start-up leaves the working state as the only operating point.
* One found outside it means the start-up fails: every output of both cases
* reports the run's length, a lower bound of t90, and the row fails.
if working eq 0
  echo "operating point outside the working state"
  foreach case 0 1
    foreach k 0 1 2 3 4 5 6 7
      echo "t90_us = 60"
    end
  end
  quit 0
end

foreach case 0 1
  alterparam hold=$case
  reset

  * Use gear integration, because the trapezoidal rule rings on the output
  * currents for hundreds of microseconds after a fast edge.
  option method=gear
  save v(vdd) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) @m.xdut.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
  tran 20n 60u
  wrdata startup_case{$case}.txt v(vdd) i(vs0)

  * Prove the working state at the end of the run. A case that ends outside
  * it reports the run's length for every output, a lower bound of t90.
  let injector = @m.xdut.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
  let last = length(injector) - 1
  let working = abs(injector[last]) lt 1e-7
  foreach k 0 1 2 3 4 5 6 7
    let current = i(vs$k)
    let current_ua = current[last] * 1e6
    if current_ua lt 5 or current_ua gt 20
      let working = 0
    end
  end
  if working eq 0
    echo "case $case ends outside the working state"
    foreach k 0 1 2 3 4 5 6 7
      echo "t90_us = 60"
    end
  else
    * measure t90, overshoot and settling
    foreach slot 1 2 3 4 5 6 7 8
      let output = $slot - 1
      set k = "$&output"
      let final = $finals[$slot]
      let threshold = 0.9 * final
      let current = i(vs$k)
      * An output with no rising crossing also reports the run's length.
      if vecmax(current) lt threshold or current[0] ge threshold
        echo "t90_us = 60"
      else
        meas tran t90_case{$case}_out$k when i(vs$k)=threshold rise=1
        let t90 = t90_case{$case}_out$k * 1e6
        echo "t90_us = $&t90"
      end
      let overshoot = (vecmax(current) / final - 1) * 100
      echo "overshoot_pct = $&overshoot"
      meas tran late_case{$case}_out$k find i(vs$k) at=55u
      let settle = abs(late_case{$case}_out$k / final - 1) * 100
      echo "settle_pct = $&settle"
    end
  end
end
.endc
.end
