* gaibias reference over temperature

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
renable vdd en 1k
xstartup vdd 0 en vbn vbp vbpc gaibias_startup
xreference vdd 0 en vbn vbp vbpc gaibias_reference

.control
set num_threads=1
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op

  * prove the working state
  let injector = @m.xstartup.xinj.msky130_fd_pr__nfet_01v8[id]
  let branch = 0
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let branch = branch + @m.xreference.xm2_{$unit}.msky130_fd_pr__nfet_01v8[id]
  end
  if abs(injector) gt 1e-7 or branch lt 2e-6
    echo "working state not reached at $celsius C"
    quit 1
  end

  * branch current, resistor and device gm over current
  let resistance = v(xreference.nr) / branch
  let m1_gm = 4 * @m.xreference.xm1_0.msky130_fd_pr__nfet_01v8[gm]
  let m2_gm = 16 * @m.xreference.xm2_0.msky130_fd_pr__nfet_01v8[gm]
  let m2_gmb = 16 * @m.xreference.xm2_0.msky130_fd_pr__nfet_01v8[gmbs]
  echo "temp = $celsius"
  echo "iref = $&branch"
  echo "resistance = $&resistance"
  echo "m1_gm = $&m1_gm"
  echo "m2_gm = $&m2_gm"
  echo "m2_gmb = $&m2_gmb"
end
.endc
.end
