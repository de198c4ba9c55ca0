* gaibias trim mirror code ratios

.include $ROOT/netlist/gaibias_trim.spice
.include $ROOT/benches/fixture.spice
.param code=8

* M2's branch pulls 10 uA out of vbp, so that vbp self-biases on m4, and
* mbn2 pulls the cascode-bias current out of vbpc (2.54 uA in the whole
* circuit's operating point at typical). The other nodes are held at their
* working levels at typical, each read through its source.
.param ibranch=10u ibias=2.54u

vsupply vdd 0 {vdd}
xenable vdd en enable_drive
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
ibranch_sink vbp 0 {ibranch}
ibias_sink vbpc 0 {ibias}
vbn_hold vbn 0 0.67
vbnc_hold vbnc 0 0.9
vbias_hold vbias 0 0.63
vcas_hold vcas 0 0.92

xdut vdd 0 en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas gaibias_trim

.control
set num_threads=1
op

* prove the working state: vbp and vbpc inside the supply, m3, the bias
* sources, the trim mirror and the gate units all on at code 8
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vsupply_v = v(vdd)
let m3_ua = i(vbn_hold) * 1e6
let bias_ua = i(vbnc_hold) * 1e6
let trim_ua = i(vbias_hold) * 1e6
let gate_ua = i(vcas_hold) * 1e6
let working = 1
if vbp_v lt 0.3 or vbp_v gt vsupply_v - 0.3 or vbpc_v lt 0.2 or vbpc_v gt vsupply_v - 0.3
  let working = 0
end
if m3_ua lt 5 or m3_ua gt 20 or bias_ua lt 1.25 or bias_ua gt 5
  let working = 0
end
if trim_ua lt 5 or trim_ua gt 20 or gate_ua lt 3 or gate_ua gt 12
  let working = 0
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "m3_ua = $&m3_ua"
echo "bias_ua = $&bias_ua"
echo "gate_ua = $&gate_ua"
echo "code8_ua = $&trim_ua"
set middle_text = "$&trim_ua"

* read the vbias current at codes 0 and 15, keeping each as text because
* every op starts a new plot
alterparam code=0
reset
op
let current = i(vbias_hold) * 1e6
set low_text = "$&current"
alterparam code=15
reset
op
let current = i(vbias_hold) * 1e6
set high_text = "$&current"
alterparam code=8
reset
op
let current = i(vbias_hold) * 1e6
let middle = $middle_text
let check = abs(current / middle - 1)
if check gt 1e-4
  echo "code 8 did not return to its first current: no figures"
  quit 1
end

let low = $low_text
let high = $high_text
echo "code0_ua = $&low"
echo "code15_ua = $&high"
let low_ratio = low / middle
let high_ratio = high / middle
let low_error = abs(low_ratio / (24 / 32) - 1) * 100
let high_error = abs(high_ratio / (39 / 32) - 1) * 100
let ratio_error = low_error
if high_error gt low_error
  let ratio_error = high_error
end
echo "low_ratio = $&low_ratio"
echo "high_ratio = $&high_ratio"
echo "low_error_pct = $&low_error"
echo "high_error_pct = $&high_error"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
