#!/usr/bin/env python3
"""Type out the reference and trim-mirror netlists, whose unit cells repeat."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
BENCHES = ROOT / "benches"

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"

FIXED_UNITS = 24
BITS = 4
MIRROR_UNITS = FIXED_UNITS + 8
BIAS_UNITS = 8

# Resistor segments in series
RESISTOR_SEGMENTS = 2
RESISTOR_LENGTH = 29.17
BIAS_SEGMENTS = 6
BIAS_LENGTH = 29.07
RBP_SEGMENTS = 9
RBP_LENGTH = 35.675


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device(model, width, length):
    return f"{model} w={width:g} l={length:g} nf=1 {junctions(width)}"


UNIT = device(LVT, 1.2, 12)
UNIT_CASCODE = device(LVT, 3.6, 1.2)
GATE_UNIT = device(LVT, 0.6, 12)
NMOS_UNIT = device(NFET, 6, 6)
NMOS_CASCODE = device(NFET, 4, 1.2)

INVERTER_PMOS = device(PFET, 0.84, 0.5)
INVERTER_NMOS = device(NFET, 0.42, 0.5)
CLAMP_PMOS = device(PFET, 0.42, 1)
CLAMP_NMOS = device(NFET, 0.42, 1)


def enable_inverter():
    return ["* enable inverter for the clamps, 0.5 um long because an off 0.84 by",
            "* 0.15 um pfet_01v8 leaks 146 nA at fast_hot and a 0.5 um one 0.4 pA",
            f"xenp enb en vdd vdd {INVERTER_PMOS}",
            f"xenn enb en vss vss {INVERTER_NMOS}"]


def clamp_inverter():
    return ["* second inverter for the pfet clamps, so that they switch at the",
            "* enable inverter's threshold with the nfet clamps and the injector's",
            "* nor; the enable inverter's sizes keep its off nfet at 24 pA and its",
            "* off pfet at 0.4 pA at fast_hot",
            f"xenbufp enbuf enb vdd vdd {INVERTER_PMOS}",
            f"xenbufn enbuf enb vss vss {INVERTER_NMOS}"]


def clamps(nodes):
    lines = ["* power-down clamps"]
    for node, rail in nodes:
        if rail == "vdd":
            lines += [f"* {node} to vdd, 1 um long because a 0.15 um pfet_01v8 leaks 15 nA at",
                      f"* fast_hot; leaks 8 pA into {node} there with en high, nearly all drain",
                      "* junction, and lifts the node within 1 us",
                      f"xclamp{node} {node} enbuf vdd vdd {CLAMP_PMOS}"]
        else:
            lines += [f"* {node} to vss, 1 um long like the pull-ups; leaks 23 pA from {node}",
                      "* at fast_hot with en high, a third of it drain junction, and pulls the",
                      "* node down within 1 us",
                      f"xclamp{node} {node} enb vss vss {CLAMP_NMOS}"]
    return lines


def resistor_chain(name, top, bottom, inner, segments, width, length):
    nodes = [top] + [f"{inner}{index}" for index in range(1, segments)] + [bottom]
    return [f"{name}_{index} {nodes[index]} {nodes[index + 1]} vss {RES} w={width:g} l={length:g}"
            for index in range(segments)]


def reference_resistor(top):
    return resistor_chain("xr", top, "vss", f"{top}_", RESISTOR_SEGMENTS, 2.85, RESISTOR_LENGTH)


def resistor_replica():
    lines = ["* gaibias reference resistor replica",
             "* Typed out by scripts/mirror_netlists.py from the reference's resistor; edit",
             "* the script, not this file.",
             "",
             ".subckt reference_resistor top vss"]
    lines += reference_resistor("top")
    lines.append(".ends")
    return lines


def clamp_replicas():
    lines = ["* gaibias clamp replicas",
             "* Typed out by scripts/mirror_netlists.py from the clamps' devices; edit",
             "* the script, not this file.",
             "",
             "* Each replica's drain follows its node through a voltage-controlled",
             "* source and is read through vread; its gate and source sit on the rail",
             "* that en high puts there.",
             ".subckt clamp_replica_p node replica_vdd",
             "edrive drive 0 node 0 1",
             "vread drive drain 0",
             f"xclamp drain replica_vdd replica_vdd replica_vdd {CLAMP_PMOS}",
             ".ends",
             "",
             ".subckt clamp_replica_n node",
             "edrive drive 0 node 0 1",
             "vread drive drain 0",
             f"xclamp drain 0 0 0 {CLAMP_NMOS}",
             ".ends"]
    return lines


def reference():
    lines = ["* gaibias beta-multiplier reference, nmos half",
             "* Typed out by scripts/mirror_netlists.py; edit the script, not this file.",
             "* The pmos mirror (m3, m4) and the cascode-bias sources sit in the trim",
             "* block's array, so that m4 and every trim group share a centroid.",
             "",
             ".subckt gaibias_reference vdd vss en vbn vbp vbnc vbpc",
             ""]
    lines += enable_inverter()
    lines += ["",
              "* m1, four 6 um by 6 um units: inversion coefficient near 3 at 10 uA,",
              "* 144 um2 against threshold mismatch"]
    lines += [f"xm1_{i} n1 vbn vss vss {NMOS_UNIT}" for i in range(4)]
    lines += ["", "* m2, sixteen units, K = 4"]
    lines += [f"xm2_{i} n2 vbn nr vss {NMOS_UNIT}" for i in range(16)]
    lines += ["",
              "* sets 10 uA a branch at typical, 10.2 uA at the outputs at code 8",
              f"* drawn as {RESISTOR_SEGMENTS} segments in series, each shortened for the head that",
              "* it adds, so that the total stays that of one 59.6 um resistor"]
    lines += reference_resistor("nr")
    lines += ["",
              "* m1 and m2 cascodes, one 4 um finger per 2.5 uA like the bias diode"]
    lines += [f"xm1c_{i} vbn vbnc n1 vss {NMOS_CASCODE}" for i in range(4)]
    lines += [f"xm2c_{i} vbp vbnc n2 vss {NMOS_CASCODE}" for i in range(4)]
    lines += ["",
              "* Each cascode bias is a diode at its cascodes' density over a resistor.",
              "* The resistor drop goes as I R, which tracks the overdrive of every",
              "* device biased by this constant-gm loop, so the margin above Vdsat holds",
              "* from slow_cold to fast_hot.",
              "* nmos cascode bias, m1 drain at about 0.22 V at typical",
              f"xmbn1 vbnc vbnc sbn1 vss {NMOS_CASCODE}",
              f"* drawn as {BIAS_SEGMENTS} segments in series, with the total of one 180 um resistor"]
    lines += resistor_chain("xrbn1", "sbn1", "vss", "sbn1_", BIAS_SEGMENTS, 0.69, BIAS_LENGTH)
    lines += ["",
              "* copy of the nmos bias current for the pmos bias",
              f"xmbn2 vbpc vbnc sbn2 vss {NMOS_CASCODE}",
              f"* drawn as {BIAS_SEGMENTS} segments in series, with the total of one 180 um resistor"]
    lines += resistor_chain("xrbn2", "sbn2", "vss", "sbn2_", BIAS_SEGMENTS, 0.69, BIAS_LENGTH)
    lines += [""]
    lines += clamps([("vbn", "vss"), ("vbnc", "vss")])
    lines.append(".ends")
    return lines


def trim():
    lines = ["* gaibias pmos mirror and trim mirror",
             "* Typed out by scripts/mirror_netlists.py; edit the script, not this file.",
             "",
             ".subckt gaibias_trim vdd vss en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas",
             "",
             "* The reference's pmos mirror (m3, m4) and its cascode-bias sources share",
             "* one array with the trim units, so that m4 and every trim group have a",
             "* common centroid. Units are all one size, each its own instance, so that",
             "* each draws its own mismatch. A switched group's gates go to vbp through",
             "* a transmission gate when its bit is high and to vdd when it is low, and",
             "* its drains stay on vbias, so no switch drop ever reaches a unit.",
             "* Gate units have half the width and feed the cascode generator's gate",
             "* device. They need no cascode, since vcas sets only the output cascodes.",
             ""]
    lines += enable_inverter()
    lines += [""]
    lines += clamp_inverter()
    lines += ["",
              "* bit inverters, active-high pins, as long as the enable inverter"]
    for bit in range(BITS):
        lines.append(f"xinvp{bit} trimb{bit} trim{bit} vdd vdd {INVERTER_PMOS}")
        lines.append(f"xinvn{bit} trimb{bit} trim{bit} vss vss {INVERTER_NMOS}")
    lines += ["",
              "* reference mirror, one trim unit per 0.31 uA, long for a low gm/I",
              "* against the lvt device's threshold mismatch"]
    lines += [f"xm3_{i} n3_{i} vbp vdd vdd {UNIT}" for i in range(MIRROR_UNITS)]
    lines += [f"xm4_{i} n4_{i} vbp vdd vdd {UNIT}" for i in range(MIRROR_UNITS)]
    lines += ["",
              "* low-voltage cascodes, one per unit as in the trim groups"]
    lines += [f"xm3c_{i} vbn vbpc n3_{i} vdd {UNIT_CASCODE}" for i in range(MIRROR_UNITS)]
    lines += [f"xm4c_{i} vbp vbpc n4_{i} vdd {UNIT_CASCODE}" for i in range(MIRROR_UNITS)]
    lines += ["",
              "* cascode bias current, eight units from vbp into the reference's",
              "* nmos cascode-bias diode"]
    lines += [f"xmbp_{i} vbnc vbp vdd vdd {UNIT}" for i in range(BIAS_UNITS)]
    lines += ["",
              "* pmos cascode bias, a diode at the cascodes' density over a resistor,",
              "* unit drains at about 0.33 V below vdd at typical"]
    lines += [f"xmbpc_{i} vbpc vbpc sbp vdd {UNIT_CASCODE}" for i in range(BIAS_UNITS)]
    lines += [f"* drawn as {RBP_SEGMENTS} segments in series, with the total of one 330 um resistor"]
    lines += resistor_chain("xrbp", "vdd", "sbp", "nrbp", RBP_SEGMENTS, 0.69, RBP_LENGTH)
    lines += ["",
              "* fixed units, code 0 at 24 of 32"]
    lines += group("n", FIXED_UNITS, "vbp")
    for bit in range(BITS):
        count = 2 ** bit
        lines += ["", f"* trim{bit}, {count} unit{'s' if count > 1 else ''}"]
        lines += pass_gate(bit)
        lines += group(str(bit), count, f"g{bit}")
    lines.append("")
    lines += decoupling()
    lines.append("")
    lines += clamps([("vbp", "vdd"), ("vbpc", "vdd"), ("vbias", "vss"), ("vcas", "vss")])
    lines.append(".ends")
    return lines


def group(name, count, gate):
    lines = []
    for index in range(count):
        tag = f"{name}_{index}"
        lines.append(f"xur{tag} ur{tag} {gate} vdd vdd {UNIT}")
        lines.append(f"xcr{tag} vbias vbpc ur{tag} vdd {UNIT_CASCODE}")
    lines += [f"xug{name}_{index} vcas {gate} vdd vdd {GATE_UNIT}" for index in range(count)]
    return lines


def decoupling():
    lines = ["* vbias and vcas decoupling",
             "* nfet gates with drain, source and body on vss, 6.4 to 6.8 fF/um2 at",
             "* vbias and 7.5 fF/um2 at vcas over the corners. vcas takes 4 pF, because",
             "* the gate units' current ripple and the drawn wiring couple the supply",
             "* into it, and vcas ripple reaches the output gates through the bottoms'",
             "* drain overlap, which set psr_1mhz at fs, 125 C and 1.62 V. vbias takes",
             "* 11.5 pF, so that vcas (5.6 pF with the cascode gates) stays below half",
             "* of vbias and leads it at start-up; otherwise the replica node runs",
             "* ahead of its cascode and the outputs overshoot."]
    lines += [f"xdecapvcas_{i} vss vcas vss vss {device(NFET, 16, 8)}" for i in range(4)]
    lines += [f"xdecapvbias_{i} vss vbias vss vss {device(NFET, 19, 11.5)}" for i in range(8)]
    return lines


def pass_gate(bit):
    return ["* lvt nfet passes vbp alone at slow_cold, where vbp sits near 0.7 V",
            f"xtn{bit} g{bit} trim{bit} vbp vss {device(NFET_LVT, 0.42, 0.5)}",
            "* standard pfet, since an off lvt one leaked 99 nA into vbp at fs,",
            "* 125 C and 1.62 V; 0.84 um wide for fs, where the nfet is weakest",
            f"xtp{bit} g{bit} trimb{bit} vbp vdd {device(PFET, 0.84, 0.5)}",
            "* pull-up, 0.5 um long so that its leakage through an on gate is pA",
            f"xoff{bit} g{bit} trim{bit} vdd vdd {device(PFET, 0.42, 0.5)}"]


def main():
    for target, lines in ((NETLIST / "gaibias_reference.spice", reference()),
                          (NETLIST / "gaibias_trim.spice", trim()),
                          (BENCHES / "reference_resistor.spice", resistor_replica()),
                          (BENCHES / "clamp_replicas.spice", clamp_replicas())):
        target.write_text("\n".join(lines) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
