* gaibias reference over temperature

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The pmos mirror sits in the trim block, so the block runs with it, the trim
* outputs held at working levels and the code at 8. The m2 branch is read
* through a 0 V source where vbp leaves the mirror.
vsupply vdd 0 {vdd}
renable vdd en 1k
rbit0 0 trim0 1k
rbit1 0 trim1 1k
rbit2 0 trim2 1k
rbit3 vdd trim3 1k
xstartup vdd 0 en vbn vbp vbpc gaibias_startup
xreference vdd 0 en vbn vbp vbnc vbpc gaibias_reference
xtrim vdd 0 en vbn mirror_vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas gaibias_trim
vbranch mirror_vbp vbp 0
vvbias vbias 0 0.55
vvcas vcas 0 0.9

.control
set num_threads=1
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  op

  * prove the working state
  let injector_gate = v(xstartup.gate)
  let branch = i(vbranch)
  if injector_gate gt 0.05 or branch lt 2e-6
    echo "working state not reached at $celsius C"
    quit 1
  end

  * branch current and resistor
  let resistance = v(xreference.nr) / branch
  echo "temp = $celsius"
  echo "iref = $&branch"
  echo "resistance = $&resistance"
end
.endc
.end
