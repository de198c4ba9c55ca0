#!/usr/bin/env python3
"""Draw the datasheet's plots from the runs of make datasheet."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import gaibias_model  # noqa: E402
from model import read_table  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
CORNERS = (("typical", "tt, 1.8 V, 27 C"), ("slow_cold", "ss, 1.62 V, -40 C"),
           ("fast_hot", "ff, 1.98 V, 125 C"))
PROCESS = {"typical": "tt", "slow_cold": "ss", "fast_hot": "ff"}
LIMIT_KB = 200


def record(runs, corner):
    path = runs / "main" / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return json.loads(path.read_text())


def figure(height=2.6):
    fig, axes = plt.subplots(figsize=(4.6, height), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, name):
    target = ROOT / "doc" / name
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    size = target.stat().st_size / 1024
    if size > LIMIT_KB:
        raise SystemExit(f"{name} is {size:.0f} kB, above {LIMIT_KB} kB")
    print(f"wrote doc/{name} ({size:.0f} kB)")


def compliance(runs):
    fig, axes = figure()
    for corner, label in CORNERS:
        voltage, current = read_table(runs / "compliance" / "spec" / "compliance" / corner / "compliance.txt", 1)
        axes.plot(voltage, [value * 1e6 for value in current], label=label)
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("out0 current (uA)")
    axes.legend(fontsize=7)
    save(fig, "plot_compliance.png")


def source_compliance(runs):
    fig, axes = figure()
    for corner, label in CORNERS:
        path = runs / "compliance" / "spec" / "compliance" / corner / "source_compliance.txt"
        _, voltage, current = read_table(path, 2)
        axes.plot(voltage, [value * 1e6 for value in current], label=label)
    axes.set_xlabel("source voltage (V)")
    axes.set_ylabel("src0 current (uA)")
    # the ss curve runs along the bottom, so the legend sits between the curves
    axes.legend(fontsize=7, loc="center right")
    save(fig, "plot_source_compliance.png")


def temperature(runs):
    fig, axes = figure(3.0)
    for number, (corner, _) in enumerate(CORNERS):
        circuit = record(runs, corner)["circuit"]
        color = f"C{number}"
        axes.plot(circuit["drift_temp"], [value * 1e6 for value in circuit["drift_iout"]],
                  color=color, linestyle="--", label=f"{PROCESS[corner]}, code 8")
        axes.plot(circuit["trimmed_temp"], [value * 1e6 for value in circuit["trimmed_iout"]],
                  color=color, label=f"{PROCESS[corner]}, code {circuit['trim_code']}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("mean output current (uA)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "plot_temperature.png")


def trim(runs):
    fig, axes = figure()
    codes = list(range(16))
    for corner, _ in CORNERS:
        currents = record(runs, corner)["circuit"]["table_iout"]
        axes.plot(codes, [value * 1e6 for value in currents], marker="o", markersize=3,
                  label=PROCESS[corner])
    axes.axhspan(9.5, 10.5, color="0.85", label="10 uA +-5%")
    axes.set_xlabel("trim code")
    axes.set_ylabel("mean output current (uA)")
    axes.set_xticks(codes[::3])
    axes.legend(fontsize=7)
    save(fig, "plot_trim.png")


def startup(runs):
    fig, axes = figure()
    supply = axes.twinx()
    for number, (corner, label) in enumerate(CORNERS):
        time, vdd, current = read_table(runs / "main" / "spec" / "startup" / corner / "startup_case0.txt", 2)
        microseconds = [value * 1e6 for value in time]
        axes.plot(microseconds, [value * 1e6 for value in current], color=f"C{number}", label=label)
        supply.plot(microseconds, vdd, color=f"C{number}", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out0 current (uA), solid")
    supply.set_ylabel("vdd (V), dotted")
    axes.set_xlim(0, 40)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, "plot_startup.png")


def noise(runs):
    fig, axes = figure()
    data = record(runs, "typical")["noise"]
    frequencies = data["frequencies"]
    fit = data["fit"]
    fitted = [gaibias_model.noise_density(fit, f) ** 0.5 * 1e12 for f in frequencies]
    axes.loglog(frequencies, [value * 1e12 for value in data["density"]], label=".noise, out0")
    axes.loglog(frequencies, fitted, linestyle="--", label="model, white + 1/f + filtered")
    axes.axvspan(1e3, 1e6, color="0.9")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current noise (pA/rtHz)")
    axes.legend(fontsize=7)
    save(fig, "plot_noise.png")


def supply_rejection(runs):
    fig, axes = figure(3.0)
    folder = runs / "psr" / "spec" / "psr"
    for number, (corner, label) in enumerate(CORNERS):
        frequency, rejection = read_table(folder / corner / "psr_out0.txt", 1)
        axes.loglog(frequency, rejection, color=f"C{number}", label=label)
    frequency, rejection = read_table(runs / "psr_vdd" / "spec" / "psr" / "typical_load_on_vdd_1.0" / "psr_out0.txt", 1)
    axes.loglog(frequency, rejection, color="C0", linestyle="--", label="tt, load on vdd")
    axes.set_xlabel("supply ripple frequency (Hz)")
    axes.set_ylabel("out0 change (%/V)")
    axes.set_ylim(0.1, 300)
    axes.legend(fontsize=7)
    save(fig, "plot_psr.png")


def main():
    compliance(RUNS)
    source_compliance(RUNS)
    temperature(RUNS)
    trim(RUNS)
    startup(RUNS)
    noise(RUNS)
    supply_rejection(RUNS)


if __name__ == "__main__":
    main()
