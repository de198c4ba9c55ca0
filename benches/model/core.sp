* gaibias core copy gain, replica gm and standard load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice
.param irep=10u gate_ratio=0.51
.csparam irep={irep}

* trim outputs as current sources with 50 MOhm to the supply
vsupply vdd 0 {vdd}
irep_source vdd rep_node {irep}
rrep_source vdd rep_node 50meg
vrep rep_node vbias 0
igate_source vdd gate_node {irep * gate_ratio}
rgate_source vdd gate_node 50meg
vgate gate_node vcas 0
xcore 0 vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 feed feed_gate gaibias_core

* source array feeds held near their working voltage
vfeed feed 0 0.7
vfeed_gate feed_gate 0 0.7

* outputs driven together, output 0 read through its own 0 V source
vdrive drive 0 1.0
vs0 drive out0 0
vrest drive out1 0
vrest2 drive out2 0
vrest3 drive out3 0
vrest4 drive out4 0
vrest5 drive out5 0
vrest6 drive out6 0
vrest7 drive out7 0

* standard load alone, fed by a swept current
vload vload 0 1.8
xload load vload standard_load
iload load 0 10u

.control
set num_threads=1
op
let supply = v(vdd)
set supply_text = "$&supply"
let output = i(vs0)
if output lt 2e-6
  echo "core output off"
  quit 1
end

* feed currents over the replica current
let feed_gain = -i(vfeed) / i(vrep)
let gate_feed_gain = -i(vfeed_gate) / i(vrep)
echo "feed_gain = $&feed_gain"
echo "gate_feed_gain = $&gate_feed_gain"

* copy gain against output voltage
dc vdrive 0.3 1.6 0.01
let gain = i(vs0) / i(vrep)
wrdata copy_gain.txt gain
let points = length(gain)
echo "gain_points = $&points"

* load voltage against its current
dc iload 4u 20u 0.25u
let load_voltage = v(load)
wrdata load_voltage.txt load_voltage
let points = length(load_voltage)
echo "load_points = $&points"

* replica gm from a 1% step of the replica current
foreach scale 0.995 1.005
  let current = irep * $scale
  set current_text = "$&current"
  alter irep_source dc = $current_text
  op
  let vbias = v(vbias)
  let output = i(vs0)
  echo "gm_vbias = $&vbias"
  echo "gm_iout = $&output"
end
.endc
.end
