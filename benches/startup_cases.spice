* gaibias start cases

* The including deck sets the cases to run in its own control block, as
* the control variable cases, and sets release_sweep in the one bench that
* also reads the release point.

.param code=8
.param case=0
.param release=0

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias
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

* Start cases. Case 0 is the plain ramp. Every other case holds some bias
* nodes through the ramp and lets them go at 10 us:
*   1  vbn at vss and vbp at vdd, the zero-current state
*   2  the starved-cascode state: vbp 0.16 V and vbpc 0.03 V below vdd,
*      vbn 0.43 V, vbnc 0.35 V and vbias 0.33 V
*   3 to 16  one node at vss, then at vdd, in the order vbp, vbpc, vbn,
*      vbnc, vbias, vcas, vbias_filtered
* A held level is a share of the ramping supply plus an offset that reaches
* its full value at the end of the ramp.
.param hold_vbp={(case == 1) + (case == 2) + (case == 3) + (case == 4)}
.param share_vbp={(case == 1) + (case == 2) + (case == 4)}
.param offset_vbp={-0.16 * (case == 2)}
.param hold_vbpc={(case == 2) + (case == 5) + (case == 6)}
.param share_vbpc={(case == 2) + (case == 6)}
.param offset_vbpc={-0.03 * (case == 2)}
.param hold_vbn={(case == 1) + (case == 2) + (case == 7) + (case == 8)}
.param share_vbn={case == 8}
.param offset_vbn={0.43 * (case == 2)}
.param hold_vbnc={(case == 2) + (case == 9) + (case == 10)}
.param share_vbnc={case == 10}
.param offset_vbnc={0.35 * (case == 2)}
.param hold_vbias={(case == 2) + (case == 11) + (case == 12)}
.param share_vbias={case == 12}
.param offset_vbias={0.33 * (case == 2)}
.param hold_vcas={(case == 13) + (case == 14)}
.param share_vcas={case == 14}
.param offset_vcas=0
.param hold_filtered={(case == 15) + (case == 16)}
.param share_filtered={case == 16}
.param offset_filtered=0

* hold switches, a transmission gate from a level source for each node
* The gates turn off 0.5 V beyond the rails. An off pfet gated only at its
* source voltage leaked into vbp at fast_hot, and a held case then settled
* 2.9% below the operating point.
.subckt hold_switch node supply hold=0 share=0 offset=0
blevel level 0 v=v(supply) * {share + offset / vdd}
vgaten gaten 0 pwl(0 {2.5 * hold - 0.5 * (1 - hold)} 10u {2.5 * hold - 0.5 * (1 - hold)} 10.01u -0.5)
vgatep gatep 0 pwl(0 {2.5 - 3 * hold} 10u {2.5 - 3 * hold} 10.01u 2.5)
vwell well 0 2.5
xn node gaten level 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp node gatep level well sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
xholdvbp xdut.vbp vdd hold_switch hold={hold_vbp} share={share_vbp} offset={offset_vbp}
xholdvbpc xdut.vbpc vdd hold_switch hold={hold_vbpc} share={share_vbpc} offset={offset_vbpc}
xholdvbn xdut.vbn vdd hold_switch hold={hold_vbn} share={share_vbn} offset={offset_vbn}
xholdvbnc xdut.vbnc vdd hold_switch hold={hold_vbnc} share={share_vbnc} offset={offset_vbnc}
xholdvbias xdut.vbias vdd hold_switch hold={hold_vbias} share={share_vbias} offset={offset_vbias}
xholdvcas xdut.vcas vdd hold_switch hold={hold_vcas} share={share_vcas} offset={offset_vcas}
xholdfiltered xdut.vbias_filtered vdd hold_switch hold={hold_filtered} share={share_filtered} offset={offset_filtered}

* vbp forced from a swept source for the release point, open otherwise
vrelease release 0 0
vreleasen releasen 0 {2.5 * release - 0.5 * (1 - release)}
vreleasep releasep 0 {2.5 - 3 * release}
vreleasewell releasewell 0 2.5
xreleasen xdut.vbp releasen release 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreleasep xdut.vbp releasep release releasewell sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1

* take the operating-point currents, the reference for t90
op
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
let supply = v(vdd)
let vbp_working = v(xdut.vbp)
set supply_value = "$&supply"
set vbp_value = "$&vbp_working"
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
* A working start-up leaves the working state as the only operating point.
* One found outside it means the start-up fails: every output of every case
* reports the run's length, a lower bound of t90, and the row fails.
if working eq 0
  echo "operating point outside the working state"
  foreach case $cases
    foreach k 0 1 2 3 4 5 6 7
      echo "t90_us = 60"
    end
    foreach k 0 1 2 3 4 5 6 7
      echo "src_t90_us = 60"
    end
  end
  quit 0
end

foreach case $cases
  alterparam case=$case
  reset

  * Use gear integration, because the trapezoidal rule rings on the output
  * currents for hundreds of microseconds after a fast edge. A 100 ns step
  * bound moves t90 by 0.05 us at most against 20 ns, in half the time.
  option method=gear
  save v(vdd) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7) v(xdut.xstartup.gate)
  tran 100n 60u
  if $case lt 2
    wrdata startup_case{$case}.txt v(vdd) i(vs0)
  end

  * Prove the working state at the end of the run, with the injector's gate
  * low. A case that ends outside it reports the run's length for every
  * output, a lower bound of t90.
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
    echo "case $case ends outside the working state"
  end

  foreach slot 1 2 3 4 5 6 7 8
    let output = $slot - 1
    set k = "$&output"
    let final = $finals[$slot]
    let threshold = 0.9 * final
    let half = 0.5 * final
    let current = i(vs$k)

    * Take t90 at the last rising crossing of 90%, after which the output
    * stays above it. A held node can lift an output early and drop it at
    * its release, so the first crossing is not the start-up. An output with
    * no rising crossing also reports the run's length.
    if working eq 0 or current[last] lt threshold or vecmin(current) ge threshold
      echo "t90_us = 60"
    else
      meas tran t90_case{$case}_out$k when i(vs$k)=threshold rise=last
      let t90 = t90_case{$case}_out$k * 1e6
      echo "t90_us = $&t90"
    end

    * Read the plain ramp's peak from its first 50% crossing, since at
    * 1.98 V it can pass 90% before the supply stops at 10 us. Held cases
    * are read after their release, because a node held at a rail can drive
    * an output far above its final current during the hold.
    if working ne 0
      if $case eq 0
        set from_value = "0"
        if current[0] lt half and vecmax(current) ge half
          meas tran cross_case{$case}_out$k when i(vs$k)=half rise=1
          let from_time = cross_case{$case}_out$k
          set from_value = "$&from_time"
        end
        meas tran peak_case{$case}_out$k max i(vs$k) from=$from_value to=60u
      else
        meas tran peak_case{$case}_out$k max i(vs$k) from=10.1u to=60u
      end
      let overshoot = (peak_case{$case}_out$k / final - 1) * 100
      if overshoot lt 0
        let overshoot = 0
      end
      if $case lt 2
        echo "overshoot_pct = $&overshoot"
      else
        echo "held_overshoot_pct = $&overshoot"
      end
    end

    * compare the settled current with the operating point
    meas tran late_case{$case}_out$k find i(vs$k) at=55u
    let settle = abs(late_case{$case}_out$k / final - 1) * 100
    echo "settle_pct = $&settle"
  end

  * Read the sources in the same way. Each reading is preset to -1 (s or A),
  * which none can take, because a failed meas leaves its vector as it was,
  * and a missing one voids the run.
  foreach slot 1 2 3 4 5 6 7 8
    let output = $slot - 1
    set k = "$&output"
    let final = $source_finals[$slot]
    let threshold = 0.9 * final
    let current = i(vsrc$k)
    if working eq 0 or current[last] lt threshold or vecmin(current) ge threshold
      echo "src_t90_us = 60"
    else
      let source_t90 = -1
      meas tran source_t90 when i(vsrc$k)=threshold rise=last
      if source_t90 eq -1
        echo "no t90 of src$k in case $case: no figures"
        quit 1
      end
      let t90 = source_t90 * 1e6
      echo "src_t90_us = $&t90"
    end
    let source_late = -1
    meas tran source_late find i(vsrc$k) at=55u
    if source_late eq -1
      echo "no late current of src$k in case $case: no figures"
      quit 1
    end
    let settle = abs(source_late / final - 1) * 100
    echo "src_settle_pct = $&settle"
  end
end

* Find the release point. With vbp forced, every branch copies the same
* mirror current, so out0's current where the injector's gate rises through
* half the supply, over out0's working current, is the share of the working
* current at which the start-up lets go. Sweep upward from the working vbp,
* where the current falls, over 0.35 V, which takes the current below a
* tenth of its working value at every corner.
if $?release_sweep
  alterparam case=0
  alterparam release=1
  reset
  let start = $vbp_value - 0.03
  let stop = $vbp_value + 0.35
  set start_value = "$&start"
  set stop_value = "$&stop"
  let half = $supply_value / 2
  set half_value = "$&half"
  save i(vs0) v(xdut.xstartup.gate)

  * Sweep in 10 mV steps, then in 1 mV steps 12 mV either side of the
  * crossing. Nearly every point of the sweep needs gmin stepping, and one
  * sweep in 1 mV steps took 100 s at fast_hot and 1.62 V.
  dc vrelease $start_value $stop_value 10m
  let injector_gate = v(xdut.xstartup.gate)

  * A gate already high at the working vbp reports the sweep's first share,
  * and one never high reports its last share, a bound that fails the row.
  let current = i(vs0)
  let last = length(current) - 1
  if vecmax(injector_gate) lt $half_value
    echo "injector never on over the sweep"
    let share = current[last] / $finals[1]
  else
    if injector_gate[0] gt $half_value
      echo "injector on at the working vbp"
      let share = current[0] / $finals[1]
    else
      meas dc coarse_release when v(xdut.xstartup.gate)=$half_value rise=1
      let fine_start = coarse_release - 0.012
      let fine_stop = coarse_release + 0.012
      set fine_start_value = "$&fine_start"
      set fine_stop_value = "$&fine_stop"
      dc vrelease $fine_start_value $fine_stop_value 1m
      meas dc released find i(vs0) when v(xdut.xstartup.gate)=$half_value rise=1
      let share = released / $finals[1]
    end
  end
  echo "release_share = $&share"
end
.endc
