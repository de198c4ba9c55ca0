* gaibias source array copy error

.include $ROOT/netlist/gaibias_source.spice
.include $ROOT/benches/fixture.spice

* The core's two feeds into the array, the replica branch (vbiasp) and the
* gate branch (vcasp), each a current sink with a 50 MOhm output resistance
* to ground, read through a 0 V source at the array's pin.
.param ireplica=5u igate=2.5u

vsupply vdd 0 {vdd}
xenable vdd en enable_drive
vreplica vbiasp replica_node 0
ireplica_sink replica_node 0 {ireplica}
rreplica_sink replica_node 0 50meg
vgate vcasp gate_node 0
igate_sink gate_node 0 {igate}
rgate_sink gate_node 0 50meg

xdut vdd 0 en vbiasp vcasp src0 src1 src2 src3 src4 src5 src6 src7 gaibias_source

* sources driven together, each read through its own 0 V source
vdrive drive 0 0.6
vs0 src0 drive 0
vs1 src1 drive 0
vs2 src2 drive 0
vs3 src3 drive 0
vs4 src4 drive 0
vs5 src5 drive 0
vs6 src6 drive 0
vs7 src7 drive 0

.control
set num_threads=1
op

* prove the working state at 0.6 V
let working = 1
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end
let ireplica_ua = i(vreplica) * 1e6
let igate_ua = i(vgate) * 1e6
echo "ireplica_ua = $&ireplica_ua"
echo "igate_ua = $&igate_ua"

* sweep the sources from 0 V to 0.4 V below the supply
let top = v(vdd) - 0.4
dc vdrive 0 $&top 0.01
let top = v(vdd)[0] - 0.4
let expected = floor(top / 0.01 + 0.5) + 1
let points = length(v(drive))
let reached = vecmax(v(drive))
if points ne expected or reached lt top - 0.001
  echo "sweep incomplete ($&points points to $&reached V): no figures"
  quit 1
end

* largest deviation of each source from twice the replica's current
foreach k 0 1 2 3 4 5 6 7
  let error = vecmax(abs(i(vs$k) / (2 * i(vreplica)) - 1)) * 100
  echo "copy_error_pct = $&error"
end
.endc
.end
