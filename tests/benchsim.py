"""Run one bench deck on a stand-in top or core, the way a sign-off run assembles it."""

import os
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# The kit's typical corner, included file by file because its .lib call
# costs several seconds a run
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
            "mismatch_factor=1")
CASES = ROOT / "tests" / "cases"
NETLISTS = ("$ROOT/netlist/gaibias.spice", "$ROOT/netlist/gaibias_core.spice",
            "$ROOT/netlist/gaibias_source.spice", "$ROOT/netlist/gaibias_trim.spice",
            "$ROOT/netlist/gaibias_startup.spice")
FIGURE = re.compile(r"^([A-Za-z_][\w]*) = ([-+0-9.eE]+)\s*$")


def simulate(bench, stand_in, params=None, vdd=1.8, temp=27):
    """Return the exit code and the figures that the bench printed."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    included = [netlist for netlist in NETLISTS if netlist in deck]
    if len(included) != 1:
        raise ValueError(f"{bench} does not include exactly one of {', '.join(NETLISTS)}")
    deck = deck.replace(included[0], str(CASES / stand_in)).replace("$ROOT", str(ROOT))
    return run_deck(deck, params, vdd, temp)


def run_deck(deck, params=None, vdd=1.8, temp=27):
    """Run a deck at the kit's typical corner and return its exit code and figures."""
    title, body = deck.split("\n", 1)
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = body.replace("\n.end\n", "\n" + overrides + ".end\n")
    models = "".join(f".param {switch}\n" for switch in SWITCHES)
    models += "".join(f".include {COMBINED / name}\n" for name in MODELS)
    header = f"{title}\n{models}.temp {temp}\n.param vdd={vdd}\n"
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "run.sp"
        path.write_text(header + body)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    output = result.stdout + result.stderr
    code = result.returncode
    if any(line.lstrip().startswith("Error") for line in output.splitlines()):
        code = code or 1
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return code, figures
