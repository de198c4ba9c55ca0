* gaibias core copy error

.include $ROOT/netlist/gaibias_core.spice

* The gate branch of the trim mirror carries 0.481 to 0.528 of irep over the
* three corners (0.508 at typical, all codes), so the bench feeds 0.51 of irep.
.param irep=10u igate_ratio=0.51

* Each trim output is a current source with a 50 MOhm output resistance to the
* supply, read through a 0 V source at the core's pin.
vsupply vdd 0 {vdd}
irep_source vdd rep_node {irep}
rrep_source vdd rep_node 50meg
vrep rep_node vbias 0
igate_source vdd gate_node {irep * igate_ratio}
rgate_source vdd gate_node 50meg
vgate gate_node vcas 0

xdut 0 vbias vbias_filtered vcas out0 out1 out2 out3 out4 out5 out6 out7 feed feed_gate gaibias_core

* outputs driven together, each read through its own 0 V source
vdrive drive 0 1.0
vs0 drive out0 0
vs1 drive out1 0
vs2 drive out2 0
vs3 drive out3 0
vs4 drive out4 0
vs5 drive out5 0
vs6 drive out6 0
vs7 drive out7 0

* feed and gate branch held at a representative 0.6 V, each read through a
* 0 V source; the feed is swept on its own after the outputs
.param vfeed=0.6
vfeed_drive feed_drive 0 {vfeed}
vsfeed feed_drive feed 0
vfeed_gate_drive feed_gate_drive 0 {vfeed}
vsfeed_gate feed_gate_drive feed_gate 0

.control
set num_threads=1
op

* prove the working state at 1.0 V
let working = 1
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
end
let feed_ua = i(vsfeed) * 1e6
let feed_gate_ua = i(vsfeed_gate) * 1e6
if feed_ua lt 2.5 or feed_ua gt 10 or feed_gate_ua lt 1.25 or feed_gate_ua gt 5
  let working = 0
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end
let irep_ua = i(vrep) * 1e6
let igate_ua = i(vgate) * 1e6
echo "irep_ua = $&irep_ua"
echo "igate_ua = $&igate_ua"
echo "feed_ua = $&feed_ua"
echo "feed_gate_ua = $&feed_gate_ua"

* sweep the outputs from 0.4 to 1.5 V
dc vdrive 0.4 1.5 0.01
let points = length(v(drive))
if points ne 111
  echo "sweep incomplete ($&points points): no figures"
  quit 1
end

* largest deviation of each output from the current that enters vbias
foreach k 0 1 2 3 4 5 6 7
  let error = vecmax(abs(i(vs$k) - i(vrep)) / i(vrep)) * 100
  echo "copy_error_pct = $&error"
end

* sweep the feed over the same range, outputs back at 1.0 V
dc vfeed_drive 0.4 1.5 0.01
let points = length(v(feed_drive))
if points ne 111
  echo "feed sweep incomplete ($&points points): no feed figure"
  quit 1
end

* largest deviation of the feed from half the current that enters vbias
let feed_error = vecmax(abs(2 * i(vsfeed) / i(vrep) - 1)) * 100
echo "feed_copy_error_pct = $&feed_error"
.endc
.end
