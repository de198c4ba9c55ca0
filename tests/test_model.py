"""Known-answer tests of the model's arithmetic and of the model bench's reading."""

import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import gaibias_model as model  # noqa: E402
import model as bench  # noqa: E402


def flat_params(iref=10e-6, mirror_gain=1.0, gain=1.0, slope=0.0):
    reference = {"temp": [-40, 27, 125], "iref": [iref * 0.8, iref, iref * 1.2],
                 "resistance": [6500.0, 7000.0, 7500.0],
                 "m1_gm": [1 / 7000.0] * 3, "m2_gm": [2 / 7000.0] * 3, "m2_gmb": [0.0] * 3}
    return {"reference": reference,
            "trim": {"mirror_gain": mirror_gain, "leakage": 0.0, "unit_gm_id": 5.0},
            "core": {"gain": gain, "slope": slope, "gm": 1.6e-4, "gm_id": 16.0,
                     "feed_gain": 0.5},
            "load": {"current": [1e-6, 30e-6], "voltage": [0.9, 0.6]},
            "source": {"gain": 2.0, "slope": 0.0, "at": 0.6, "gm_id": 12.0},
            "source_load": {"current": [1e-6, 30e-6], "voltage": [0.7, 1.0]},
            "corner_temp": 27.0}


def test_constant_gm_law():
    assert model.constant_gm(1000.0) == pytest.approx(1e-3)
    assert model.constant_gm(1000.0, k=16) == pytest.approx(1.5e-3)


def test_output_current_is_the_product_of_its_factors():
    assert model.output_current(flat_params(), 8, 27) == pytest.approx(10e-6)
    assert model.output_current(flat_params(), 0, 27) == pytest.approx(7.5e-6)
    assert model.output_current(flat_params(iref=20e-6), 8, 27) == pytest.approx(20e-6)
    assert model.output_current(flat_params(mirror_gain=1.02), 15, 27) == pytest.approx(
        10e-6 * 39 / 32 * 1.02)
    assert model.output_current(flat_params(), 8, 125) == pytest.approx(12e-6)


def test_copy_gain_follows_the_load_voltage():
    # the load gives 0.9 - 0.3 * I / 29 uA, so 10 uA sits 0.2034 V below 1.0 V
    vout = 0.9 - 0.3 * (10e-6 - 1e-6) / 29e-6
    expected = 10e-6 * (1 + 0.01 * (vout - 1.0))
    current = model.output_current(flat_params(slope=0.01), 8, 27)
    assert current == pytest.approx(expected, rel=1e-5)
    assert current < 10e-6
    assert model.output_current(flat_params(slope=-0.01), 8, 27) > 10e-6


def test_source_current_is_the_product_of_its_factors():
    params = flat_params()
    assert model.source_current(params, 8, 27) == pytest.approx(10e-6)
    assert model.source_current(params, 0, 27) == pytest.approx(7.5e-6)
    params["core"]["feed_gain"] = 0.51
    assert model.source_current(params, 8, 27) == pytest.approx(10.2e-6)


def test_source_gain_follows_the_source_load_voltage():
    # the load gives 0.7 + 0.3 * (I - 1 uA) / 29 uA, so 10 uA sits near 0.79 V
    params = flat_params()
    params["source"]["slope"] = -0.02
    vsrc = 0.7 + 0.3 * (10e-6 - 1e-6) / 29e-6
    expected = 10e-6 * (1 - 0.02 * (vsrc - 0.6))
    assert model.source_current(params, 8, 27) == pytest.approx(expected, rel=1e-5)
    assert model.source_current(params, 8, 27) < 10e-6


def test_fits_recover_known_lines():
    codes = list(range(16))
    low = [4 - bin(code).count("1") for code in codes]
    ratios = [(24 + code) / 32 * 0.97 * (1 - 0.004 * bits) for code, bits in zip(codes, low)]
    trim = model.fit_trim(codes, ratios)
    assert trim["mirror_gain"] == pytest.approx(0.97)
    assert trim["leakage"] == pytest.approx(0.004)
    assert model.trim_ratio(trim, 0) == pytest.approx(0.75 * 0.97 * 0.984)
    assert model.trim_ratio(trim, 15) == pytest.approx(39 / 32 * 0.97)
    rising = [(24 + code) / 32 * (1 + 0.004 * bits) for code, bits in zip(codes, low)]
    assert model.fit_trim(codes, rising)["leakage"] == pytest.approx(-0.004)
    voltages = [0.3 + 0.01 * k for k in range(131)]
    gains = [0.999 * (1 - 0.002 * (v - 1.0)) for v in voltages]
    fit = model.fit_copy_gain(voltages, gains)
    assert fit["gain"] == pytest.approx(0.999)
    assert fit["slope"] == pytest.approx(-0.002)


@pytest.mark.parametrize("model_values, circuit_values, expected", [
    ([10.0, 12.0], [10.0, 11.0], 100 / 11),
    ([12.0, 10.0], [11.0, 10.0], 100 / 11),
    ([9.0, 10.0], [10.0, 10.0], 10.0),
    ([11.0, 10.0], [10.0, 10.0], 10.0),
])
def test_error_takes_the_worst_in_either_order_and_sign(model_values, circuit_values, expected):
    assert model.error_pct(model_values, circuit_values) == pytest.approx(expected)


@pytest.mark.parametrize("gm, expected", [
    ({-40: 1.05, 27: 1.0, 125: 0.92}, 8.0),
    ({-40: 0.92, 27: 1.0, 125: 1.05}, 8.0),
    ({-40: 1.1, 27: 1.0, 125: 0.97}, 10.0),
])
def test_gm_drift_takes_the_worst_end(gm, expected):
    assert model.gm_drift_pct(gm) == pytest.approx(expected)


def test_step_gm_sign():
    assert model.step_gm((0.6, 10e-6), (0.601, 10.16e-6)) == pytest.approx(160e-6)
    assert model.step_gm((0.601, 10.16e-6), (0.6, 10e-6)) == pytest.approx(160e-6)
    assert model.step_gm((0.6, 10.16e-6), (0.601, 10e-6)) == pytest.approx(-160e-6)


def test_replica_gm_follows_the_resistor():
    params = flat_params()
    assert model.replica_gm(params, 27) == pytest.approx(1.6e-4)
    assert model.replica_gm(params, 125) == pytest.approx(1.6e-4 * 7000 / 7500)
    assert model.replica_gm(params, -40) == pytest.approx(1.6e-4 * 7000 / 6500)


def test_mismatch_of_a_square_law_beta_multiplier():
    params = flat_params()
    reference = params["reference"]

    # gm1 R = 1 and gm2 = 2 gm1 for K = 4 in strong inversion, so the
    # offset resistance is R / 2 and a mirror error doubles
    assert model.loop_resistance(reference, 27) == pytest.approx(3500.0)
    assert model.threshold_sigma(3.36, 36) == pytest.approx(0.56e-3)
    terms = model.mismatch_terms(params, 8, 27)
    pair = math.hypot(3.36 / 12, 3.36 / 24) * 1e-3
    assert terms["reference_pair"] == pytest.approx(pair / (10e-6 * 3500) * 100)
    unit = 10.89 / math.sqrt(14.4) * 1e-3
    assert terms["pmos_mirrors"] == pytest.approx(5.0 * unit * math.sqrt((9 + 4) / 32 + 1 / 32) * 100)
    assert terms["resistor"] == pytest.approx(2.06 / math.sqrt(2.85 * 58.34) * 2)
    bottom = 16.0 * 3.36 / math.sqrt(120) * 1e-3 * 100
    assert terms["replica"] == pytest.approx(bottom)
    assert terms["output"] == pytest.approx(bottom)
    assert model.untrimmed_sigma_pct(terms) ** 2 == pytest.approx(
        model.common_sigma_pct(terms) ** 2 + bottom ** 2)
    assert model.output_match_sigma_pct(params) == pytest.approx(
        16.0 * 3.36 / math.sqrt(120) * 1e-3 * math.sqrt(7 / 8) * 100)


def test_source_mismatch_adds_the_feed_and_the_source_replica():
    params = flat_params()
    sinks = model.mismatch_terms(params, 8, 27)
    terms = model.source_terms(params, 8, 27)
    feed = 16.0 * 3.36 / math.sqrt(60) * 1e-3 * 100
    replica = 12.0 * 5.86 / math.sqrt(108) * 1e-3 * 100
    source = 12.0 * 5.86 / math.sqrt(216) * 1e-3 * 100
    assert terms["feed"] == pytest.approx(feed)
    assert terms["source_replica"] == pytest.approx(replica)
    assert terms["source"] == pytest.approx(source)
    assert terms["replica"] == pytest.approx(sinks["replica"])
    assert "output" not in terms
    assert model.source_common_sigma_pct(terms) ** 2 == pytest.approx(
        model.common_sigma_pct(sinks) ** 2 + feed ** 2 + replica ** 2)
    assert model.untrimmed_sigma_pct(terms) ** 2 == pytest.approx(
        model.source_common_sigma_pct(terms) ** 2 + source ** 2)
    assert model.source_match_sigma_pct(params) == pytest.approx(source * math.sqrt(7 / 8))


def test_noise_fit_recovers_white_and_flicker():
    frequencies = [10 ** (1 + k / 10) for k in range(61)]
    densities = [4e-24 + 1e-19 / f for f in frequencies]
    fit = model.fit_noise(frequencies, densities)
    assert fit["white"] == pytest.approx(4e-24)
    assert fit["flicker"] == pytest.approx(1e-19)
    expected = math.sqrt(4e-24 * (1e6 - 1e3) + 1e-19 * math.log(1000))
    assert model.integrated_noise(fit) == pytest.approx(expected)
    assert model.spectrum_rms(frequencies, densities) == pytest.approx(expected, rel=5e-3)
    assert model.fit_error_db(fit, frequencies, densities) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("pole", [5e4, 2e5])
def test_noise_fit_recovers_the_filtered_term(pole):
    frequencies = [10 ** (3 + k / 20) for k in range(61)]
    densities = [4e-24 + 1e-19 / f + 3e-23 / (1 + (f / pole) ** 2) for f in frequencies]
    fit = model.fit_noise(frequencies, densities)
    assert fit["pole"] == pytest.approx(pole, rel=0.06)
    assert model.fit_error_db(fit, frequencies, densities) < 0.1
    filtered = pole * (math.atan(1e6 / pole) - math.atan(1e3 / pole))
    expected = math.sqrt(4e-24 * (1e6 - 1e3) + 1e-19 * math.log(1000) + 3e-23 * filtered)
    assert model.integrated_noise(fit) == pytest.approx(expected, rel=0.02)


def test_missing_inputs_fail():
    params = flat_params()
    del params["reference"]["iref"]
    with pytest.raises(KeyError):
        model.output_current(params, 8, 27)
    with pytest.raises(ValueError):
        model.output_current(flat_params(), 8, 130)
    with pytest.raises(ValueError):
        model.trim_ratio({"mirror_gain": 1.0, "leakage": 0.0}, 16)
    with pytest.raises(ValueError):
        model.fit_trim([1, 2, 4, 8], [0.78, 0.81, 0.87, 1.0])
    with pytest.raises(ValueError):
        model.fit_noise([10.0, 100.0], [1e-24, 0.0])
    with pytest.raises(ValueError):
        model.error_pct([], [])
    params = flat_params()
    del params["core"]["feed_gain"]
    with pytest.raises(KeyError):
        model.source_current(params, 8, 27)
    with pytest.raises(ValueError):
        model.fit_copy_gain([0.0, 0.1], [2.0, 2.0], low=0.5, high=1.4)
    with pytest.raises(ValueError):
        model.gm_drift_pct({-40: 1.0, 125: 1.0})


def test_bench_reading_fails_on_garbled_or_missing_figures(tmp_path):
    (tmp_path / "good.txt").write_text(" 1.0 2.0\n 2.0 3.0\n")
    assert bench.read_table(tmp_path / "good.txt", 1) == [[1.0, 2.0], [2.0, 3.0]]
    (tmp_path / "short.txt").write_text(" 1.0 2.0\n 2.0\n")
    with pytest.raises(bench.SimulationError):
        bench.read_table(tmp_path / "short.txt", 1)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(bench.SimulationError):
        bench.read_table(tmp_path / "empty.txt", 1)
    with pytest.raises(bench.SimulationError):
        bench.need({"iref": [1.0]}, "iref", 8)
    with pytest.raises(bench.SimulationError):
        bench.need({}, "iref")


def test_bench_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert " = " not in result.stdout
