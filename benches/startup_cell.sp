* gaibias start-up injector current in the working state

.include $ROOT/netlist/gaibias_startup.spice
.include $ROOT/benches/fixture.spice
.param ibias=10u icascode=2.5u

vsupply vdd 0 {vdd}
xenable vdd en enable_drive

* vbn from a diode of four m1 units
ibn vdd bn {ibias}
xbn_0 bn bn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn_1 bn bn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn_2 bn bn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn_3 bn bn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vbp from a diode of 32 mirror units
ibp bp 0 {ibias}
xbp_0 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_4 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_5 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_6 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_7 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_8 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_9 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_10 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_11 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_12 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_13 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_14 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_15 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_16 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_17 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_18 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_19 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_20 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_21 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_22 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_23 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_24 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_25 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_26 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_27 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_28 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_29 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_30 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp_31 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* vbpc from a copy of the reference's pmos cascode-bias diode
ibpc bpc 0 {icascode}
xbpc_0 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_1 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_2 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_3 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_4 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_5 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_6 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xbpc_7 bpc bpc sbpc vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xrbpc vdd sbpc 0 sky130_fd_pr__res_high_po w=0.69 l=330

* Copy vbp and vbpc onto the cell's pins, each through a 0 V source that
* reads the injector's current. The injectors sink from these pins, so a
* diode driven straight would hide their current.
evbp vbp_copy 0 bp 0 1
vinjector vbp_copy vbp 0
evbpc vbpc_copy 0 bpc 0 1
vinjector_cascode vbpc_copy vbpc 0

xdut vdd 0 en bn vbp vbpc gaibias_startup

.control
set num_threads=1
op

* prove the working state: share high, the injectors' gate low
let share = v(xdut.share)
let gate = v(xdut.gate)
let supply = v(vdd)
echo "share_v = $&share"
echo "gate_v = $&gate"
if share lt 0.5 * supply or gate gt 0.05
  echo "working state not reached: no figures"
  quit 1
end

* print the injector currents in nA
let injector = i(vinjector) * 1e9
let injector_cascode = i(vinjector_cascode) * 1e9
echo "injector_na = $&injector"
echo "injector_cascode_na = $&injector_cascode"
.endc
.end
