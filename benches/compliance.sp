* gaibias output compliance

.include $ROOT/netlist/gaibias.spice
.include $ROOT/benches/fixture.spice
.param code=8

vsupply vdd 0 {vdd}
btemp ntemp 0 v=temper
xtrim vdd trim0 trim1 trim2 trim3 trim_drive code={code}
xenable vdd en enable_drive
xdut vdd 0 en trim0 trim1 trim2 trim3 out0 out1 out2 out3 out4 out5 out6 out7 src0 src1 src2 src3 src4 src5 src6 src7 gaibias
vdrive drive 0 1.0
vs0 drive out0 0
vs1 drive out1 0
vs2 drive out2 0
vs3 drive out3 0
vs4 drive out4 0
vs5 drive out5 0
vs6 drive out6 0
vs7 drive out7 0

* The sources follow the outputs' sweep, from 0 to 0.6 V while the outputs
* go from 0.4 to 1.0 V, then on to 0.4 V below vdd as the outputs reach
* 1.5 V, so that both references fall on one point. Every dc point needs
* gmin stepping, and a sweep of the sources alone took 100 s at typical.
bsrcdrive sdrive 0 v=min(v(drive) - 0.4, 0.6) + max(v(drive) - 1.0, 0) * ({vdd} - 1.0) / 0.5
vsrc0 src0 sdrive 0
vsrc1 src1 sdrive 0
vsrc2 src2 sdrive 0
vsrc3 src3 sdrive 0
vsrc4 src4 sdrive 0
vsrc5 src5 sdrive 0
vsrc6 src6 sdrive 0
vsrc7 src7 sdrive 0

.control
set num_threads=1
op
let run_temp = v(ntemp)
set run_temp_text = "$&run_temp"

.endc

.include $ROOT/benches/trim_search.spice

.control

* return to the run's own temperature and supply
alterparam code=$trimmed
reset
option temp=$run_temp_text
alter vdrive dc=1.0
op

* prove the working state
let injector_gate = v(xdut.xstartup.gate)
let working = injector_gate lt 0.05
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
  let current = i(vsrc$k) * 1e6
  if current lt 5 or current gt 20
    let working = 0
  end
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end

* sweep every output from 0.4 to 1.5 V against its 1.0 V value, and every
* source from 0 V to 0.4 V below vdd against its 0.6 V value
dc vdrive 0.4 1.5 0.01
wrdata compliance.txt i(vs0)
wrdata source_compliance.txt v(sdrive) i(vsrc0)
let reference_index = 60
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k)
  let reference = current[reference_index]
  let deviation = vecmax(abs(current - reference)) / reference * 100
  echo "dev_pct = $&deviation"
end
foreach k 0 1 2 3 4 5 6 7
  let current = i(vsrc$k)
  let reference = current[reference_index]
  let deviation = vecmax(abs(current - reference)) / reference * 100
  echo "src_dev_pct = $&deviation"
end
.endc
.end
