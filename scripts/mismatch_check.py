#!/usr/bin/env python3
"""Compare the model's mismatch sigmas with the fixed-seed runs."""

import csv
import json
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "mismatch"
FIGURE = re.compile(r"^iout_ua = ([-+0-9.eE]+)\s*$")


def sample_currents():
    """Eight output currents of each op sample."""
    folders = sorted((RUNS / "op" / "spec" / "op").glob("typical_sample_*"))
    samples = []
    for folder in folders:
        log = (folder / "run.log").read_text()
        currents = [float(match.group(1)) for match in map(FIGURE.match, log.splitlines()) if match]
        if len(currents) != 8:
            raise SystemExit(f"{folder.name}: {len(currents)} output currents, not 8")
        samples.append(currents)
    if len(samples) != 30:
        raise SystemExit(f"{len(samples)} op samples, not 30")
    return samples


def match_sigmas():
    path = RUNS / "match" / "spec" / "values.csv"
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "mismatch"]
    if len(rows) != 2:
        raise SystemExit(f"{path}: {len(rows)} mismatch rows, not 2")
    sigmas = {}
    for row in rows:
        code = re.search(r"code=(\d+)", row["where"])
        if not code:
            raise SystemExit(f"{path}: no code in {row['where']!r}")
        sigmas[int(code.group(1))] = float(row["value"])
    return sigmas


def main():
    samples = sample_currents()
    every = [current for sample in samples for current in sample]
    grand = statistics.mean(every)
    means = [statistics.mean(sample) for sample in samples]
    spreads = [(current - mean) / mean * 100 for sample, mean in zip(samples, means)
               for current in sample]
    measured = {
        "untrimmed": statistics.stdev(every) / grand * 100,
        "common": statistics.stdev(means) / grand * 100,
        "output": statistics.pstdev(spreads) * (8 / 7) ** 0.5,
    }
    matched = match_sigmas()
    record = json.loads((RUNS / "model" / "spec" / "model" / "typical" / "model.json").read_text())
    figures = record["figures"]
    output_model = figures["sigma_output_pct"]

    rows = [
        ("one output, untrimmed, code 8", figures["model_untrimmed_sigma_pct"],
         measured["untrimmed"], "op, 30 samples, 8 outputs each"),
        ("mean of the eight outputs, code 8", figures["model_common_sigma_pct"],
         measured["common"], "op, 30 samples"),
        ("one output's own bottom, code 8", output_model, measured["output"],
         "op, 30 samples, from each sample's mean"),
        ("out0 against the mean of eight, code 0", figures["model_match_sigma_pct"],
         matched[0], "match row, 40 samples"),
        ("out0 against the mean of eight, code 15", figures["model_match_sigma_pct"],
         matched[15], "match row, 40 samples"),
    ]
    terms = [(name[len("sigma_"):-len("_pct")].replace("_", " "), value)
             for name, value in figures.items() if name.startswith("sigma_")]

    lines = ["=======================================  =======  ========  ==========================================",
             "sigma, typical corner                    model %  runs %    runs",
             "=======================================  =======  ========  =========================================="]
    for name, predicted, found, source in rows:
        lines.append(f"{name:<39}  {predicted:7.3f}  {found:8.3f}  {source}")
    lines.append(lines[0])
    lines += ["", "==================  =======", "model term          sigma %",
              "==================  ======="]
    lines += [f"{name:<18}  {value:7.3f}" for name, value in terms]
    lines.append("==================  =======")
    table = "\n".join(lines)
    print(table)
    (ROOT / "build" / "mismatch.rst").write_text(table + "\n")


if __name__ == "__main__":
    sys.exit(main())
