#!/usr/bin/env python3
"""Type out netlist/gaibias_trim.spice, whose unit cells repeat."""

import pathlib

UNIT = "w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38"
UNIT_CASCODE = "w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38"
GATE_UNIT = "w=1.2 l=1.8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98"
GATE_CASCODE = "w=1.2 l=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

GROUPS = [("n", 24, None), ("0", 1, 0), ("1", 2, 1), ("2", 4, 2), ("3", 8, 3)]


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def group_lines(name, count, bit):
    label = "fixed units" if bit is None else f"trim{bit}"
    lines = ["", f"* {label}, {count} unit{'s' if count > 1 else ''}"]
    for output, unit, cascode, node in (("r", UNIT, UNIT_CASCODE, "vbias"),
                                        ("g", GATE_UNIT, GATE_CASCODE, "vcas")):
        drain = node if bit is None else f"d{output}{name}"
        for index in range(count):
            tag = f"{output}{name}_{index}"
            lines.append(f"xu{tag} u{tag} vbp vdd vdd {LVT} {unit}")
            lines.append(f"xc{tag} {drain} vbpc u{tag} vdd {LVT} {cascode}")
        if bit is not None:
            width = 0.5 * count
            lines.append(f"xs{output}{name} {node} trimb{bit} d{output}{name} vdd {PFET} "
                         f"w={width:g} l=1 nf=1 {junctions(width)}")
    return lines


def main():
    lines = ["* gaibias trim mirror",
             "* Typed out by scripts/trim_netlist.py; edit the script, not this file.",
             "",
             ".subckt gaibias_trim vdd vss vbp vbpc trim0 trim1 trim2 trim3 vbias vcas",
             "",
             "* Every unit is its own instance of one size, so that each lies in the",
             "* same model bin as the reference mirror and draws its own mismatch.",
             "* Units run in weak inversion for headroom at slow_cold. Gate units are",
             "* half width and feed the gate device of the cascode generator.",
             "* Switches sit below the cascodes, so their drop never reaches a unit.",
             "* They are 1 um long to keep their leakage at fast_hot out of vbias.",
             "",
             "* bit inverters, active-high pins"]
    for bit in range(4):
        lines.append(f"xinvp{bit} trimb{bit} trim{bit} vdd vdd {PFET} w=0.84 l=0.15 nf=1 {junctions(0.84)}")
        lines.append(f"xinvn{bit} trimb{bit} trim{bit} vss vss {NFET} w=0.42 l=0.15 nf=1 {junctions(0.42)}")
    for name, count, bit in GROUPS:
        lines += group_lines(name, count, bit)
    lines.append(".ends")
    target = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "gaibias_trim.spice"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
