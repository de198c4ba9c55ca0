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


def sample_currents(figure="iout_ua", run="op"):
    """Eight output (or source) currents of each op sample."""
    pattern = re.compile(rf"^{figure} = ([-+0-9.eE]+)\s*$")
    folders = sorted((RUNS / run / "spec" / "op").glob("typical_sample_*"))
    samples = []
    for folder in folders:
        log = (folder / "run.log").read_text()
        currents = [float(match.group(1)) for match in map(pattern.match, log.splitlines()) if match]
        if len(currents) != 8:
            raise SystemExit(f"{folder.name}: {len(currents)} figures {figure}, not 8")
        samples.append(currents)
    if len(samples) != 30:
        raise SystemExit(f"{len(samples)} op samples, not 30")
    return samples


def spread_sigmas(samples):
    """Untrimmed, common and own sigma of one current, in percent of the mean."""
    every = [current for sample in samples for current in sample]
    grand = statistics.mean(every)
    means = [statistics.mean(sample) for sample in samples]
    spreads = [(current - mean) / mean * 100 for sample, mean in zip(samples, means)
               for current in sample]
    return {
        "untrimmed": statistics.stdev(every) / grand * 100,
        "common": statistics.stdev(means) / grand * 100,
        "own": statistics.pstdev(spreads) * (8 / 7) ** 0.5,
    }


def match_sigmas(name="mismatch"):
    path = RUNS / "match" / "spec" / "values.csv"
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == name]
    if len(rows) != 2:
        raise SystemExit(f"{path}: {len(rows)} {name} rows, not 2")
    sigmas = {}
    for row in rows:
        code = re.search(r"code=(\d+)", row["where"])
        if not code:
            raise SystemExit(f"{path}: no code in {row['where']!r}")
        sigmas[int(code.group(1))] = float(row["value"])
    return sigmas


def main():
    sinks = sample_currents("iout_ua")
    sources = sample_currents("isrc_ua")
    measured = spread_sigmas(sinks)
    measured_sources = spread_sigmas(sources)
    # the sources' own shared error: the mean of the eight sources over the
    # mean of the eight sinks of the same sample, which the feed and the
    # PMOS replica set
    ratios = [statistics.mean(source) / statistics.mean(sink)
              for source, sink in zip(sources, sinks)]
    measured_sources["feed"] = statistics.stdev(ratios) / statistics.mean(ratios) * 100
    schematic = spread_sigmas(sample_currents("iout_ua", "op_schematic"))
    schematic_sources = spread_sigmas(sample_currents("isrc_ua", "op_schematic"))
    matched = match_sigmas()
    matched_sources = match_sigmas("source_mismatch")
    record = json.loads((RUNS / "model" / "spec" / "model" / "typical" / "model.json").read_text())
    figures = record["figures"]
    output_model = figures["sigma_output_pct"]

    rows = [
        ("one output, untrimmed, code 8", figures["model_untrimmed_sigma_pct"],
         measured["untrimmed"], "op, 30 samples, 8 outputs each"),
        ("mean of the eight outputs, code 8", figures["model_common_sigma_pct"],
         measured["common"], "op, 30 samples"),
        ("one output's own bottom, code 8", output_model, measured["own"],
         "op, 30 samples, from each sample's mean"),
        ("out0 against the mean of eight, code 0", figures["model_match_sigma_pct"],
         matched[0], "match row, 40 samples"),
        ("out0 against the mean of eight, code 15", figures["model_match_sigma_pct"],
         matched[15], "match row, 40 samples"),
        ("one source, untrimmed, code 8", figures["model_source_untrimmed_sigma_pct"],
         measured_sources["untrimmed"], "op, 30 samples, 8 sources each"),
        ("mean of the eight sources, code 8", figures["model_source_common_sigma_pct"],
         measured_sources["common"], "op, 30 samples"),
        ("sources' mean over sinks' mean, code 8",
         (figures["sigma_feed_pct"] ** 2 + figures["sigma_source_replica_pct"] ** 2) ** 0.5,
         measured_sources["feed"], "op, 30 samples"),
        ("one source's own bottom, code 8", figures["sigma_source_pct"], measured_sources["own"],
         "op, 30 samples, from each sample's mean"),
        ("src0 against the mean of eight, code 0", figures["model_source_match_sigma_pct"],
         matched_sources[0], "source match row, 40 samples"),
        ("src0 against the mean of eight, code 15", figures["model_source_match_sigma_pct"],
         matched_sources[15], "source match row, 40 samples"),
        ("one output, untrimmed, schematic", figures["model_untrimmed_sigma_pct"],
         schematic["untrimmed"], "op --schematic, 30 samples, 8 outputs each"),
        ("one source, untrimmed, schematic", figures["model_source_untrimmed_sigma_pct"],
         schematic_sources["untrimmed"], "op --schematic, 30 samples, 8 sources each"),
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
