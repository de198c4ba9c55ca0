* gaibias clamp replicas
* Typed out by scripts/mirror_netlists.py from the clamps' devices; edit
* the script, not this file.

* Each replica's drain follows its node through a voltage-controlled
* source and is read through vread; its gate and source sit on the rail
* that en high puts there.
.subckt clamp_replica_p node replica_vdd
edrive drive 0 node 0 1
vread drive drain 0
xclamp drain replica_vdd replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt clamp_replica_n node
edrive drive 0 node 0 1
vread drive drain 0
xclamp drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
