#!/usr/bin/env python3
"""gaibias reference cell bench."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "reference_cell.sp"
SCHEMATIC = ROOT / "netlist" / "gaibias_reference.spice"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class SimulationError(Exception):
    pass


def simulate(folder, header, netlist, name):
    """Run the deck on one netlist of the cell and return its figures."""
    deck = (DECK.read_text().replace("$SIGNOFF_HEADER", header)
                            .replace("$SIGNOFF_NETLIST", str(netlist)))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"simulating {name}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over 600 s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: {errors[0] if errors else f'exit {result.returncode}'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if len(figures.get("branch_ua", [])) != 1:
        raise SimulationError(f"{name}: no branch current")
    return figures["branch_ua"][0]


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    try:
        branch = simulate(folder, header, os.environ["SIGNOFF_NETLIST"], "cell")
        schematic = simulate(folder, header, SCHEMATIC, "schematic")
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    error_pct = abs(branch - schematic) / schematic * 100
    print(f"branch_ua = {branch:.7g}")
    print(f"schematic_branch_ua = {schematic:.7g}")
    print(f"branch_error_pct = {error_pct:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
