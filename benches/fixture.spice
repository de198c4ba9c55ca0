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
