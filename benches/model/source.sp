* gaibias source array copy gain and standard source load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice
.param ifeed=5u igate=2.5u
.csparam ifeed={ifeed}

* core feeds as current sinks with 50 MOhm to ground
vsupply vdd 0 {vdd}
renable vdd en 1k
ifeed_sink feed_node 0 {ifeed}
rfeed_sink feed_node 0 50meg
vfeed vbiasp feed_node 0
igate_sink gate_node 0 {igate}
rgate_sink gate_node 0 50meg
vgate vcasp gate_node 0
xsource vdd 0 en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7 gaibias_source

* sources driven together, source 0 read through its own 0 V source
vdrive drive 0 0.8
vs0 src0 drive 0
vrest1 src1 drive 0
vrest2 src2 drive 0
vrest3 src3 drive 0
vrest4 src4 drive 0
vrest5 src5 drive 0
vrest6 src6 drive 0
vrest7 src7 drive 0

* standard source load alone, fed by a swept current
vsink vsink 0 0
xload load vsink source_load
iload vdd load 10u

.control
set num_threads=1
op
let source = i(vs0)
if source lt 2e-6
  echo "source array off"
  quit 1
end

* source current over feed current against source voltage
let top = v(vdd) - 0.3
set top_text = "$&top"
dc vdrive 0 $top_text 0.01
let gain = i(vs0) / i(vfeed)
wrdata source_gain.txt gain
let points = length(gain)
echo "gain_points = $&points"

* load voltage against its current
dc iload 4u 20u 0.25u
let load_voltage = v(load)
wrdata source_load.txt load_voltage
let points = length(load_voltage)
echo "load_points = $&points"

* source array gm from a 1% step of the feed current
foreach scale 0.995 1.005
  let current = ifeed * $scale
  set current_text = "$&current"
  alter ifeed_sink dc = $current_text
  op
  let vbiasp = v(vbiasp)
  let source = i(vs0)
  echo "gm_vbiasp = $&vbiasp"
  echo "gm_isrc = $&source"
end
.endc
.end
