#!/usr/bin/env python3
"""Run each block's bench once at every crossing and judge its figures."""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUTPUT = "build/crossings.rst"
WORKERS = 3
JOBS = 2

# benches and the blocks that each one exercises
BENCHES = {
    "op": "reference, start-up, trim mirror, generator and outputs at the nominal code",
    "startup": "start-up and reference, from a supply ramp and from held zero-current states",
    "supply": "reference and trim mirror against the supply, trimmed code",
    "steps": "trim mirror, all 16 codes",
    "trim": "trim search and trimmed current",
    "stability": "replica loop of the generator and the reference's loop gain",
}

# figures printed without a row
NOTED = {"trim.trim_code": "trimmed code"}

# families of figures printed without a row, reported by their least value
LEAST = {"op": ("margin_", "least Vds - Vdsat of the reference, bias and trim devices, mV")}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def load_config(path):
    """Return the configuration with its included files merged in."""
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    merged = {"name": data.get("name", path.stem), "corner": [], "spec": [], "own_corners": data.get("corner", [])}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    return merged


def parse_figures(text, names):
    """Return the values printed under each name, and the names printed unreadably."""
    figures = {}
    garbled = set()
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            garbled.add(match.group(1))
    return figures, garbled


def parse_at(folder, corner, keys):
    """Return the parameters that a run folder's name adds to its corner."""
    suffix = folder[len(corner):]
    at = {}
    pattern = re.compile(r"_(" + "|".join(map(re.escape, sorted(keys, key=len, reverse=True))) + r")_([^_]+)")
    position = 0
    for match in pattern.finditer(suffix):
        if match.start() != position:
            raise ValueError(f"unread run folder {folder}")
        at[match.group(1)] = float(match.group(2))
        position = match.end()
    if position != len(suffix):
        raise ValueError(f"unread run folder {folder}")
    return at


def rows_for(spec, bench):
    """Rows that a crossing judges on one bench: no named corners, no samples."""
    return [row for row in spec
            if row["figure"].split(".")[0] == bench and "corners" not in row and "samples" not in row]


def applies(row, at):
    """Whether a run made at these parameters belongs to the row."""
    wanted = row.get("at", {})
    if set(wanted) != set(at):
        return False
    for key, values in wanted.items():
        values = values if isinstance(values, list) else [values]
        if not any(abs(float(value) - at[key]) < 1e-9 for value in values):
            return False
    return True


def judge(row, values, garbled=False):
    """Return (met, text) for the values of one row at one crossing."""
    if garbled:
        return False, "unread figure"
    if not values:
        return False, "no figure"
    low, high = min(values), max(values)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    met = True
    if "min" in row and low < row["min"]:
        met = False
    if "max" in row and high > row["max"]:
        met = False
    if "max" in row and "min" not in row and low < 0:
        met = False
    return met, text


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def simulate(config, name, bench, corner, keep):
    """Run one bench at one crossing and return its run logs by run folder."""
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", str(JOBS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    if "SIGNOFF ERROR" in result.stdout + result.stderr:
        print(f"  {bench}: signoff could not run it, see build/crossings/{corner}/{bench}/signoff.log", flush=True)
    target = keep / corner / bench
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    (target / "signoff.log").write_text(result.stdout + result.stderr)
    logs = {}
    for log in sorted(folder.glob(f"{corner}*/run.log")):
        if log.parent.name != corner and not log.parent.name.startswith(corner + "_"):
            continue
        logs[log.parent.name] = log.read_text()
        (target / f"{log.parent.name}.log").write_text(logs[log.parent.name])
    return logs


def crossing_text(corner):
    words = [corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V"]
    if "res" in corner:
        words.append(f"resistor {corner['res']}")
    return ", ".join(words)


def write_table(path, config, corners, spec, results):
    """Write the crossings, the results and the misses as reStructuredText."""
    rows = [row for bench in BENCHES for row in rows_for(spec, bench)]
    names = [corner["name"] for corner in corners]
    lines = [
        "The crossings are corners inside the specification's ranges that the three sign-off corners do",
        f"not reach. Each runs the benches below once, from ``{config}``, and each figure is judged",
        "against its row of the specification. A row that names its own corners or samples is not judged here.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += grid(["crossing", "process, temperature, supply, resistor"],
                  [[corner["name"], crossing_text(corner)] for corner in corners])
    lines += ["", "Benches", "-------", ""]
    lines += grid(["bench", "blocks exercised"], [[bench, blocks] for bench, blocks in BENCHES.items()])
    lines += ["", "Results", "-------", "",
              "Each cell gives the least and greatest value over the outputs and cases of the run.", ""]
    body = []
    misses = []
    for row in rows:
        cells = []
        for corner in names:
            met, text = results[corner][row["name"]]
            cells.append(text if met else f"{text} (miss)")
            if not met:
                misses.append(f"{row['name']} at {corner} ({text}, {limit_text(row)})")
        body.append([row["name"], limit_text(row)] + cells)
    for figure, label in NOTED.items():
        body.append([label, "not a row"] + [results[corner].get(figure, "no figure") for corner in names])
    for bench, (_, label) in LEAST.items():
        body.append([label, "not a row"] + [results[corner].get("least:" + bench, "no figure") for corner in names])
    lines += grid(["row", "limit"] + names, body)
    lines += ["", "Misses", "------", ""]
    if misses:
        lines.append("These rows miss: " + "; ".join(misses) + ".")
    else:
        lines.append("Every row is met at every crossing.")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return misses


def grid(header, body):
    """A reStructuredText grid table."""
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def row(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    lines = [rule, row(header), rule.replace("-", "=")]
    for cells in body:
        lines += [row(cells), rule]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run each block's bench once at every crossing.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--corner", action="append", help="run only these crossings")
    arguments = parser.parse_args()

    # read the crossings and the rows
    config = load_config(arguments.config)
    corners = config["own_corners"]
    if arguments.corner:
        corners = [corner for corner in corners if corner["name"] in arguments.corner]
    if not corners:
        print("no crossing to run")
        return 2
    keys = {key for row in config["spec"] for key in row.get("at", {})}
    keep = ROOT / "build" / "crossings"

    # run the benches, one crossing at a time
    results = {}
    for corner in corners:
        name = corner["name"]
        print(f"{name}: {crossing_text(corner)}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {bench: pool.submit(simulate, arguments.config, config["name"], bench, name, keep)
                    for bench in BENCHES}
        results[name] = {}
        for bench, future in runs.items():
            try:
                logs = future.result()
            except (OSError, subprocess.SubprocessError) as error:
                print(f"  {bench}: {error}", flush=True)
                logs = {}
            rows = rows_for(config["spec"], bench)
            names = {row["figure"].split(".")[1] for row in rows}
            names |= {figure.split(".")[1] for figure in NOTED if figure.startswith(bench + ".")}
            parsed = {}
            for folder, text in logs.items():
                try:
                    parsed[folder] = (parse_at(folder, name, keys),) + parse_figures(text, names)
                except ValueError as error:
                    print(f"  {bench}: {error}", flush=True)
            for row in rows:
                figure = row["figure"].split(".")[1]
                values = []
                garbled = False
                for at, figures, unread in parsed.values():
                    if applies(row, at):
                        values += figures.get(figure, [])
                        garbled |= figure in unread
                results[name][row["name"]] = judge(row, values, garbled)
            for figure in NOTED:
                if figure.startswith(bench + "."):
                    values = sorted({value for _, figures, _ in parsed.values()
                                     for value in figures.get(figure.split(".")[1], [])})
                    results[name][figure] = ", ".join(f"{value:g}" for value in values) or "no figure"
            if bench in LEAST:
                prefix = LEAST[bench][0]
                found = [(float(match.group(2)), match.group(1)) for text in logs.values()
                         for match in map(FIGURE.match, text.splitlines())
                         if match and match.group(1).startswith(prefix)]
                value, figure = min(found, default=(None, None))
                results[name]["least:" + bench] = (f"{value:.4g} ({figure[len(prefix):]})"
                                                   if found else "no figure")
            verdicts = [results[name][row["name"]] for row in rows]
            missed = sum(1 for met, _ in verdicts if not met)
            print(f"  {bench}: {len(logs)} runs, {len(rows) - missed} of {len(rows)} rows met", flush=True)

    # write the table
    misses = write_table(ROOT / arguments.output, arguments.config, corners, config["spec"], results)
    print(f"wrote {arguments.output}: {len(misses)} misses", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
