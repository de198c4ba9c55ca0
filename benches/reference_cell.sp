* gaibias reference cell in a loop closed by an ideal pmos mirror

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
renable vdd en 1k

* vbp held 0.8 V below vdd, near its 0.83 V in the whole circuit at
* typical, and read through vbranch (the M2 branch current)
vbp_hold vbp_drive 0 {vdd - 0.8}
vbranch vbp_drive vbp 0

* ideal pmos mirror, the branch current into vbn and a quarter of it into
* vbnc, as the 8 cascode-bias units against 32 mirror units
fmirror vdd vbn vbranch 1
fbias vdd vbnc vbranch 0.25

* vbpc held near its level in the whole circuit, mbn2's current read
vbpc_hold vbpc_drive 0 {vdd - 0.95}
vbpc_read vbpc_drive vbpc 0

xdut vdd 0 en vbn vbp vbnc vbpc gaibias_reference

* start from the working state, not from the zero-current one
.nodeset v(vbn)=0.67 v(vbnc)=0.9

.control
set num_threads=1
set numdgt=9
op

* prove the working state, with the branch and the bias copy on and vbn
* above threshold
let branch_ua = i(vbranch) * 1e6
let copy_ua = i(vbpc_read) * 1e6
let working = 1
if branch_ua lt 2 or branch_ua gt 30 or copy_ua lt 0.5
  let working = 0
end
if v(vbn) lt 0.3
  let working = 0
end
if working eq 0
  echo "working state not reached: no figures"
  quit 1
end
print branch_ua
print copy_ua
.endc
.end
