* gaibias output resistance at 0.6 V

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
vsrcdrive sdrive 0 0.6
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
let source_low = v(vdd) - 0.61
let source_high = v(vdd) - 0.59
set source_low_text = "$&source_low"
set source_high_text = "$&source_high"

.endc

.include $ROOT/benches/trim_search.spice

.control

* return to the run's own temperature and supply
alterparam code=$trimmed
reset
option temp=$run_temp_text
alter vdrive dc=0.6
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

* take the slope over 0.59 to 0.61 V
dc vdrive 0.59 0.61 0.02
foreach k 0 1 2 3 4 5 6 7
  let current = i(vs$k)
  let resistance = 0.02 / (current[1] - current[0]) / 1e6
  echo "rout_mohm = $&resistance"
end

* take each source's slope over 0.61 to 0.59 V below vdd, where its
* current falls as the voltage rises
dc vsrcdrive $source_low_text $source_high_text 0.02
set resistances = ( )
foreach k 0 1 2 3 4 5 6 7
  let current = i(vsrc$k)
  let fall = current[0] - current[1]
  if fall le 0
    echo "src$k does not fall with its voltage: no figures"
    quit 1
  end
  let resistance = 0.02 / fall / 1e6
  set resistances = ( $resistances "$&resistance" )
end
foreach resistance $resistances
  echo "src_rout_mohm = $resistance"
end
.endc
.end
