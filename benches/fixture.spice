* gaibias bench fixture

* standard load, a peripheral's mirror input on its own 1.8 V supply
.subckt standard_load out vload
xload out out vload vload sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends

* trim pins through 1 kOhm, bits taken from the code
.subckt trim_drive vdd trim0 trim1 trim2 trim3 code=8
rt0 p0 trim0 1k
rt1 p1 trim1 1k
rt2 p2 trim2 1k
rt3 p3 trim3 1k
bt0 p0 0 v={v(vdd) * (floor(code / 1) - 2 * floor(code / 2))}
bt1 p1 0 v={v(vdd) * (floor(code / 2) - 2 * floor(code / 4))}
bt2 p2 0 v={v(vdd) * (floor(code / 4) - 2 * floor(code / 8))}
bt3 p3 0 v={v(vdd) * (floor(code / 8) - 2 * floor(code / 16))}
.ends

* enable pin through 1 kOhm, high unless level is set to 0
.subckt enable_drive vdd en level=1
ren p en 1k
ben p 0 v={v(vdd) * level}
.ends

* enable pin through 1 kOhm, edges starting at fall and rise
.subckt enable_cycle en high=1.8 fall=10u rise=60u edge=10n
ren p en 1k
ven p 0 pwl(0 {high} {fall} {high} {fall + edge} 0 {rise} 0 {rise + edge} {high})
.ends

* trim pins through 1 kOhm, the code steps from before to after at change,
* 10 ns edges
.subckt trim_change trim0 trim1 trim2 trim3 high=1.8 before=8 after=8 change=30u
rt0 p0 trim0 1k
rt1 p1 trim1 1k
rt2 p2 trim2 1k
rt3 p3 trim3 1k
vt0 p0 0 pwl(0 {high * (floor(before / 1) - 2 * floor(before / 2))} {change} {high * (floor(before / 1) - 2 * floor(before / 2))} {change + 10n} {high * (floor(after / 1) - 2 * floor(after / 2))})
vt1 p1 0 pwl(0 {high * (floor(before / 2) - 2 * floor(before / 4))} {change} {high * (floor(before / 2) - 2 * floor(before / 4))} {change + 10n} {high * (floor(after / 2) - 2 * floor(after / 4))})
vt2 p2 0 pwl(0 {high * (floor(before / 4) - 2 * floor(before / 8))} {change} {high * (floor(before / 4) - 2 * floor(before / 8))} {change + 10n} {high * (floor(after / 4) - 2 * floor(after / 8))})
vt3 p3 0 pwl(0 {high * (floor(before / 8) - 2 * floor(before / 16))} {change} {high * (floor(before / 8) - 2 * floor(before / 16))} {change + 10n} {high * (floor(after / 8) - 2 * floor(after / 16))})
.ends

* standard source load, a peripheral's nfet mirror input on its own 0 V
.subckt source_load src vsink
xload src src vsink vsink sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
