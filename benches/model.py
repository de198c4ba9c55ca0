#!/usr/bin/env python3
"""gaibias model bench."""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import gaibias_model as model  # noqa: E402

DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
CODES = (0, 8, 15)
GM_TEMPS = (-40, 27, 125)


class SimulationError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def simulate(env, name, params=None):
    """Run one deck in the run folder and return its figures, each as a list."""
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = (DECKS / f"{name}.sp").read_text()
    deck = (deck.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
                .replace("$ROOT", str(ROOT)))
    overrides = "".join(f".param {key}={value:.9g}\n" for key, value in (params or {}).items())
    if not deck.endswith(".end\n"):
        raise SimulationError(f"{name}.sp does not end with .end")
    deck = deck[:-len(".end\n")] + overrides + ".end\n"
    path = folder / f"model_{name}.sp"
    path.write_text(deck)
    print(f"simulating {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {detail}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_table(path, columns):
    """Read a wrdata file as lists of columns."""
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines()
            if line.strip()]
    if not rows or any(len(row) != 2 * columns for row in rows):
        raise SimulationError(f"{path.name} is empty or garbled")
    return [[row[0] for row in rows]] + [[row[2 * k + 1] for row in rows] for k in range(columns)]


def need(figures, name, count=None):
    values = figures.get(name, [])
    if not values or (count is not None and len(values) != count):
        raise SimulationError(f"missing figure {name}")
    return values


def block_parameters(env, corner_temp):
    """Take each factor's parameters from its block simulation."""
    reference = simulate(env, "reference")
    reference = {name: need(reference, name, 8) for name in ("temp", "iref", "resistance")}

    # device parameters from the schematic, at the same temperatures
    devices = simulate(env, "devices")
    if need(devices, "device_temp", 8) != reference["temp"]:
        raise SimulationError("the device deck ran other temperatures")
    reference.update({name: need(devices, name, 8) for name in ("m1_gm", "m2_gm", "m2_gmb")})

    # ratio to the reference alone at the corner's temperature
    trim = simulate(env, "trim")
    alone = model.reference_current(reference, corner_temp)
    codes = [int(code) for code in need(trim, "code", 16)]
    replicas = need(trim, "irep", 16)
    gates = [igate / irep for igate, irep in zip(need(trim, "igate", 16), replicas)]
    trim = dict(model.fit_trim(codes, [irep / alone for irep in replicas]),
                gate_ratio=gates[codes.index(8)],
                unit_gm_id=need(devices, "unit_gm_id", 1)[0])

    replica = alone * model.trim_ratio(trim, 8)
    core = simulate(env, "core", {"irep": replica, "gate_ratio": trim["gate_ratio"]})
    steps = list(zip(need(core, "gm_vbias", 2), need(core, "gm_iout", 2)))
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    voltages, gains = read_table(folder / "copy_gain.txt", 1)
    currents, load_voltages = read_table(folder / "load_voltage.txt", 1)
    fit = model.fit_copy_gain(voltages, gains)
    gm = model.step_gm(*steps)
    feed_gain = need(core, "feed_gain", 1)[0]
    gate_feed_gain = need(core, "gate_feed_gain", 1)[0]
    core = {"gain": fit["gain"], "slope": fit["slope"], "gm": gm,
            "gm_id": gm / (0.5 * (steps[0][1] + steps[1][1])), "feed_gain": feed_gain}
    load = {"current": currents, "voltage": load_voltages}

    # source array fed by the core's two feeds at code 8
    source = simulate(env, "source", {"ifeed": replica * feed_gain,
                                      "igate": replica * gate_feed_gain})
    steps = list(zip(need(source, "gm_vbiasp", 2), need(source, "gm_isrc", 2)))
    voltages, gains = read_table(folder / "source_gain.txt", 1)
    top = float(env["SIGNOFF_VDD"]) - 0.4
    fit = model.fit_copy_gain(voltages, gains, low=0.0, high=top, at=model.SOURCE_GAIN_VOLTAGE)
    gm = abs(model.step_gm(*steps))
    source = dict(fit, gm_id=gm / (0.5 * (steps[0][1] + steps[1][1])))
    currents, load_voltages = read_table(folder / "source_load.txt", 1)
    source_load = {"current": currents, "voltage": load_voltages}
    return {"reference": reference, "trim": trim, "core": core, "load": load,
            "source": source, "source_load": source_load, "corner_temp": corner_temp,
            "resistor_noise": need(devices, "resistor_noise_pa", 1)[0] * 1e-12}


def circuit_figures(env):
    """Simulate the whole circuit at the corner, over temperature and over codes."""
    circuit = simulate(env, "circuit")
    outputs = need(circuit, "corner_iout", 8 * len(CODES))
    sources = need(circuit, "corner_isrc", 8 * len(CODES))
    result = {
        "codes": [int(code) for code in need(circuit, "corner_code", len(CODES))],
        "iout": [outputs[8 * k:8 * k + 8] for k in range(len(CODES))],
        "isrc": [sources[8 * k:8 * k + 8] for k in range(len(CODES))],
        "drift_temp": need(circuit, "drift_temp", 8),
        "drift_iout": need(circuit, "drift_iout", 8),
        "drift_vbias": need(circuit, "drift_vbias", 8),
        "table_iout": need(circuit, "table_iout", 16),
        "trim_code": int(need(circuit, "trim_code", 1)[0]),
        "trimmed_temp": need(circuit, "trimmed_temp", 8),
        "trimmed_iout": need(circuit, "trimmed_iout", 8),
    }
    if result["codes"] != list(CODES):
        raise SimulationError("the circuit deck ran other codes")

    # step vbias about its free value at -40, 27 and 125 C
    free = dict(zip(result["drift_temp"], result["drift_vbias"]))
    names = {-40: "vbias_cold", 27: "vbias_room", 125: "vbias_hot"}
    stepped = simulate(env, "circuit_gm", {names[temp]: free[temp] for temp in GM_TEMPS})
    temps = [int(temp) for temp in need(stepped, "gm_temp", len(GM_TEMPS))]
    points = list(zip(need(stepped, "gm_vbias", 2 * len(GM_TEMPS)),
                      need(stepped, "gm_iout", 2 * len(GM_TEMPS))))
    result["gm"] = {temp: model.step_gm(points[2 * k], points[2 * k + 1])
                    for k, temp in enumerate(temps)}
    return result


def noise_figures(env):
    simulate(env, "noise")
    spectrum = pathlib.Path(env["SIGNOFF_DIR"]) / "noise_spectrum.txt"
    frequencies, output = read_table(spectrum, 1)
    if len(frequencies) != 61:
        raise SimulationError("the noise sweep is incomplete")
    power = [density ** 2 for density in output]

    # fit the model's terms in the band that the integrated noise covers
    band = model.in_band(frequencies, power)
    fit = model.fit_noise(*band)
    return {"frequencies": frequencies, "density": output, "fit": fit,
            "rms": model.spectrum_rms(frequencies, power),
            "fit_error_db": model.fit_error_db(fit, *band)}


def drift_pct(temps, currents, room=27):
    base = dict(zip(temps, currents))[room]
    return (max(currents) - min(currents)) / base * 100


def main():
    env = environment()
    corner_temp = float(env["SIGNOFF_TEMP"])
    params = block_parameters(env, corner_temp)
    circuit = circuit_figures(env)
    noise = noise_figures(env)

    # model against the whole circuit at codes 0, 8 and 15, sinks and sources
    predicted = [model.output_current(params, code, corner_temp) for code in CODES]
    pairs = [(prediction, current) for prediction, outputs in zip(predicted, circuit["iout"])
             for current in outputs]
    sink_error = model.error_pct([p for p, _ in pairs], [c for _, c in pairs])
    source_predicted = [model.source_current(params, code, corner_temp) for code in CODES]
    source_pairs = [(prediction, current)
                    for prediction, sources in zip(source_predicted, circuit["isrc"])
                    for current in sources]
    source_error = model.error_pct([p for p, _ in source_pairs], [c for _, c in source_pairs])
    error = max(sink_error, source_error)

    # replica gm from the constant-gm law
    model_gm = {temp: model.replica_gm(params, temp) for temp in GM_TEMPS}
    terms = model.mismatch_terms(params, 8, corner_temp)
    source_terms = model.source_terms(params, 8, corner_temp)

    # check that the reference resistor makes thermal noise
    resistor_noise = params["resistor_noise"]
    if not resistor_noise > 0:
        raise SimulationError("res_high_po shows no thermal noise")

    figures = {
        "error_pct": error,
        "sink_error_pct": sink_error,
        "source_error_pct": source_error,
        "gm_drift_pct": model.gm_drift_pct(model_gm),
        "circuit_gm_drift_pct": model.gm_drift_pct(circuit["gm"]),
        "replica_gm_us": model_gm[27] * 1e6,
        "circuit_replica_gm_us": circuit["gm"][27] * 1e6,
        "iref_ua": model.reference_current(params["reference"], corner_temp) * 1e6,
        "mirror_gain": params["trim"]["mirror_gain"],
        "trim_leakage_pct": params["trim"]["leakage"] * 100,
        "copy_gain": params["core"]["gain"],
        "feed_gain": params["core"]["feed_gain"],
        "source_gain": params["source"]["gain"],
        "trim_code": circuit["trim_code"],
        "untrimmed_drift_pct": drift_pct(circuit["drift_temp"], circuit["drift_iout"]),
        "trimmed_drift_pct": drift_pct(circuit["trimmed_temp"], circuit["trimmed_iout"]),
        "model_match_sigma_pct": model.output_match_sigma_pct(params),
        "model_untrimmed_sigma_pct": model.untrimmed_sigma_pct(terms),
        "model_common_sigma_pct": model.common_sigma_pct(terms),
        "model_source_untrimmed_sigma_pct": model.untrimmed_sigma_pct(source_terms),
        "model_source_common_sigma_pct": model.source_common_sigma_pct(source_terms),
        "model_source_match_sigma_pct": model.source_match_sigma_pct(params),
        "noise_white_pa": noise["fit"]["white"] ** 0.5 * 1e12,
        "noise_corner_hz": noise["fit"]["flicker"] / noise["fit"]["white"],
        "noise_filtered_pa": noise["fit"]["filtered"] ** 0.5 * 1e12,
        "noise_pole_khz": noise["fit"]["pole"] / 1e3,
        "noise_rms_na": model.integrated_noise(noise["fit"]) * 1e9,
        "circuit_noise_rms_na": noise["rms"] * 1e9,
        "noise_fit_error_db": noise["fit_error_db"],
        "resistor_noise_pa": resistor_noise * 1e12,
    }
    for code, prediction, outputs in zip(CODES, predicted, circuit["iout"]):
        figures[f"model_iout_code{code}_ua"] = prediction * 1e6
        figures[f"circuit_iout_code{code}_ua"] = sum(outputs) / len(outputs) * 1e6
    for code, prediction, sources in zip(CODES, source_predicted, circuit["isrc"]):
        figures[f"model_isrc_code{code}_ua"] = prediction * 1e6
        figures[f"circuit_isrc_code{code}_ua"] = sum(sources) / len(sources) * 1e6
    for name, value in terms.items():
        figures[f"sigma_{name}_pct"] = value
    for name in ("feed", "source_replica", "source"):
        figures[f"sigma_{name}_pct"] = source_terms[name]

    # keep the curves for the datasheet
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures,
              "circuit": {key: value for key, value in circuit.items() if key != "gm"},
              "noise": {key: noise[key] for key in ("frequencies", "density", "fit")}}
    (pathlib.Path(env["SIGNOFF_DIR"]) / "model.json").write_text(json.dumps(record, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ArithmeticError, OSError,
            subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
