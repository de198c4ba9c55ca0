* gaibias reference resistor replica
* Typed out by scripts/mirror_netlists.py from the reference's resistor; edit
* the script, not this file.

.subckt reference_resistor top vss
xr_0 top top_1 vss sky130_fd_pr__res_high_po w=2.85 l=29.17
xr_1 top_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=29.17
.ends
