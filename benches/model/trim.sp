* gaibias trim mirror ratio at each code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* trim pins through 1 kOhm, and the trim mirror between the reference and its load, the core, read
* through 0 V sources at vbias and vcas; the m2 branch is read where vbp
* leaves the mirror
vsupply vdd 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
renable vdd en 1k
xstartup vdd 0 en vbn vbp vbpc gaibias_startup
xreference vdd 0 en vbn vbp vbnc vbpc gaibias_reference
xtrim vdd 0 en vbn mirror_vbp vbnc vbpc trim0 trim1 trim2 trim3 trim_vbias trim_vcas gaibias_trim
vbranch mirror_vbp vbp 0
vrep trim_vbias vbias 0
vgate trim_vcas vcas 0
xcore 0 vbias vbias_filtered vcas out out out out out out out out out out gaibias_core
vout out 0 1.0

.control
set num_threads=1
op
let supply = v(vdd)
set supply_text = "$&supply"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * drive the bits of the code
  let rest = $code
  foreach bit 0 1 2 3
    let level = $supply_text * (rest - 2 * floor(rest / 2))
    alter vbit$bit dc = level
    let rest = floor(rest / 2)
  end
  op

  * prove the working state
  let injector_gate = v(xstartup.gate)
  let branch = i(vbranch)
  if injector_gate gt 0.05 or branch lt 2e-6
    echo "working state not reached at code $code"
    quit 1
  end

  let replica = i(vrep)
  let gate = i(vgate)
  echo "code = $code"
  echo "irep = $&replica"
  echo "igate = $&gate"
end
.endc
.end
