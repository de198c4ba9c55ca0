"""Known-answer tests of the bench measurements, on a stand-in top."""

import math

import pytest

from benchsim import CASES, ROOT, run_deck, simulate

STAND_IN = "known_outputs.spice"


SOURCE_RESISTANCES = {f"known_src_r{k}": f"{95 - 10 * k}e6" for k in range(8)}


def test_rout_reads_each_output_slope():
    resistances = {f"known_r{k}": f"{20 + 10 * k}e6" for k in range(8)}
    code, figures = simulate("rout", STAND_IN, {**resistances, **SOURCE_RESISTANCES})
    assert code == 0
    assert figures["rout_mohm"] == pytest.approx([20 + 10 * k for k in range(8)], rel=1e-3)
    assert figures["src_rout_mohm"] == pytest.approx([95 - 10 * k for k in range(8)], rel=1e-3)


def test_rout_fails_on_a_flat_output():
    code, _ = simulate("rout", STAND_IN, {"known_r0": "20e6", **SOURCE_RESISTANCES})
    assert code != 0


def test_rout_fails_on_a_flat_source():
    resistances = {f"known_r{k}": "50e6" for k in range(8)}
    code, figures = simulate("rout", STAND_IN, {**resistances, **SOURCE_RESISTANCES, "known_src_r3": "1e30"})
    assert code != 0
    assert "src_rout_mohm" not in figures


# The sources sweep from 0 to 1.22 V against 0.6 V, so a term of 40 nA/V
# below and 30 nA/V above moves a 10 uA source by 0.24% at 0 V and 0.186%
# at 1.22 V, and the terms swapped by 0.18% and 0.248%.
@pytest.mark.parametrize("first, second", [((40e-9, 30e-9), (30e-9, 40e-9)), ((30e-9, 40e-9), (40e-9, 30e-9))])
def test_compliance_takes_the_worse_end_of_each_source(first, second):
    params = {"known_src_low0": first[0], "known_src_high0": first[1],
              "known_src_low1": second[0], "known_src_high1": second[1]}
    code, figures = simulate("compliance", STAND_IN, params, vdd=1.62, temp=-40)
    assert code == 0
    expected = [max(low * 0.6, high * 0.62) / 10e-6 * 100 for low, high in (first, second)]
    assert figures["src_dev_pct"][:2] == pytest.approx(expected, rel=1e-3)
    assert figures["src_dev_pct"][2:] == pytest.approx([0.0] * 6, abs=1e-6)
    assert figures["dev_pct"] == pytest.approx([0.0] * 8, abs=1e-6)


@pytest.mark.parametrize("low, high, expected", [
    ("known_low0", "known_high1", [0.24, 0.15]),
    ("known_low1", "known_high0", [0.15, 0.24]),
])
def test_compliance_takes_the_worse_end(low, high, expected):
    code, figures = simulate("compliance", STAND_IN, {low: "40n", high: "30n"}, vdd=1.62, temp=-40)
    assert code == 0
    assert figures["dev_pct"][:2] == pytest.approx(expected, rel=1e-3)
    assert figures["dev_pct"][2:] == pytest.approx([0.0] * 6, abs=1e-6)


def test_supply_change_over_the_range():
    code, figures = simulate("supply", STAND_IN, {"known_supply_slope": "0.02", "known_src_supply_slope": "-0.04"})
    assert code == 0
    assert figures["change_pct"] == pytest.approx([0.72] * 8, rel=1e-3)
    assert figures["src_change_pct"] == pytest.approx([1.44] * 8, rel=1e-3)



def lowest_supply(slope, knee=0.0):
    """Lowest supply at which a stand-in output stays within 1% of its 1.8 V current."""
    def deviation(supply):
        return abs((1 + slope * (supply - 1.8)) * (1 - max(knee - supply, 0)) - 1)
    high = 1.8
    while deviation(high - 1e-3) <= 0.01:
        high -= 1e-3
    low = high - 1e-3
    for _ in range(60):
        middle = (high + low) / 2
        high, low = (middle, low) if deviation(middle) <= 0.01 else (high, middle)
    return high


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_low_supply_known_answer(slope):
    code, figures = simulate("low_supply", STAND_IN, {"known_supply_slope": slope})
    assert code == 0
    assert figures["vdd_min_v"] == pytest.approx([1.3] * 8, abs=1e-3)


@pytest.mark.parametrize("knee0, knee1", [(1.6, 1.5), (1.5, 1.6)])
def test_low_supply_reads_each_output(knee0, knee1):
    params = {"known_supply_slope": 0.02, "known_knee0": knee0, "known_knee1": knee1}
    code, figures = simulate("low_supply", STAND_IN, params)
    assert code == 0
    expected = [lowest_supply(0.02, knee0), lowest_supply(0.02, knee1)] + [1.3] * 6
    assert figures["vdd_min_v"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("params", [
    {"known_supply_slope": 0},
    {"known_supply_slope": 0.02, "known_dead0": 1},
    {"known_supply_slope": 0.02, "known_stuck": 1},
])
def test_low_supply_fails_without_a_crossing_or_a_working_state(params):
    code, figures = simulate("low_supply", STAND_IN, params)
    assert code != 0
    assert "vdd_min_v" not in figures


def test_low_supply_needs_a_start_at_1v8():
    code, figures = simulate("low_supply", STAND_IN, {"known_supply_slope": 0.02}, vdd=1.62)
    assert code != 0
    assert "vdd_min_v" not in figures

def test_match_sign_and_size():
    # src0 moves the other way, so that a sink read in its place shows
    high, low = 100 * 0.35 / 10.05, -100 * 0.35 / 9.95
    for extra, other, sink, source in (("0.4u", "-0.4u", high, low), ("-0.4u", "0.4u", low, high)):
        code, figures = simulate("match", STAND_IN, {"known_extra0": extra, "known_src_extra0": other})
        assert code == 0
        assert figures["dev_pct"] == pytest.approx([sink], rel=1e-3)
        assert figures["src_dev_pct"] == pytest.approx([source], rel=1e-3)


def test_steps_follow_binary_weights():
    code, figures = simulate("steps", STAND_IN)
    assert code == 0
    assert figures["step_pct"] == pytest.approx([100 / (24 + code) for code in range(15)], rel=1e-3)
    assert figures["low_ratio"] == pytest.approx([0.75], rel=1e-4)
    assert figures["high_ratio"] == pytest.approx([39 / 32], rel=1e-4)


@pytest.mark.parametrize("gain, trimmed", [(0.85, 14), (1.2, 3)])
def test_trim_search_picks_the_nearest_code(gain, trimmed):
    # the sources carry 1.1 times the base current at the sinks' code
    code, figures = simulate("trim", STAND_IN, {"known_gain": gain, "known_src_gain": 1.1})
    assert code == 0
    assert figures["trim_code"] == [trimmed]
    assert figures["iout_ua"] == pytest.approx([10 * gain * (24 + trimmed) / 32] * 8, rel=1e-4)
    assert figures["isrc_ua"] == pytest.approx([11 * (24 + trimmed) / 32] * 8, rel=1e-4)


def test_op_reads_each_source():
    # the run goes on to the reference's margins, which the stand-in lacks, so
    # it ends in an error after these figures
    _, figures = simulate("op", STAND_IN, {"known_src_extra0": "2u", "known_src_extra1": "-2u"})
    assert figures["iout_ua"] == pytest.approx([10.0] * 8, rel=1e-4)
    assert figures["isrc_ua"] == pytest.approx([12.0, 8.0] + [10.0] * 6, rel=1e-4)
    # each source load is a diode to 0 V, so its voltage rises with the current
    voltages = figures["vsrc_v"]
    assert len(voltages) == 8
    assert all(0.6 < voltage < 1.1 for voltage in voltages)
    assert voltages[0] > voltages[2] > voltages[1]
    assert voltages[2:] == pytest.approx([voltages[2]] * 6, abs=1e-6)


def test_op_needs_every_source_working():
    code, figures = simulate("op", STAND_IN, {"known_src_dead0": 1})
    assert code != 0
    assert "isrc_ua" not in figures and "iout_ua" not in figures


def test_quiescent_current_from_the_supply():
    # the eight sources draw 97.5 uA from vdd at code 15, which idd leaves out
    code, figures = simulate("iq", STAND_IN, {"code": 15})
    assert code == 0
    assert figures["idd_ua"] == pytest.approx([50.0], rel=1e-3)


@pytest.mark.parametrize("extra0, extra1", [("-4u", "6u"), ("6u", "-4u")])
def test_quiescent_current_less_unequal_sources(extra0, extra1):
    params = {"code": 15, "known_src_extra0": extra0, "known_src_extra1": extra1}
    code, figures = simulate("iq", STAND_IN, params)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx([50.0], rel=1e-3)


def test_quiescent_current_fails_without_a_source_reading(tmp_path):
    deck = (ROOT / "benches" / "iq.sp").read_text()
    assert deck.count("vsrc3 src3 sload3 0") == 1
    (tmp_path / "iq.sp").write_text(deck.replace("vsrc3 src3 sload3 0", "vread3 src3 sload3 0"))
    code, figures = simulate(tmp_path / "iq", STAND_IN, {"code": 15})
    assert code != 0
    assert "idd_ua" not in figures


START_CASES = 3
HELD_BENCHES = {"startup_vbp": 4, "startup_vbn": 4, "startup_vbias": 6}
START_BENCHES = {"startup": START_CASES, **HELD_BENCHES}


@pytest.mark.parametrize("bench, cases", START_BENCHES.items())
def test_startup_time_from_the_ramp_start(bench, cases):
    code, figures = simulate(bench, STAND_IN, {"known_ramp": 1})
    assert code == 0
    assert figures["t90_us"] == pytest.approx([9.0] * 8 * cases, rel=2e-3)
    assert figures["settle_pct"] == pytest.approx([0.0] * 8 * cases, abs=1e-4)
    assert figures["src_t90_us"] == pytest.approx([9.0] * 8 * cases, rel=2e-3)
    assert figures["src_settle_pct"] == pytest.approx([0.0] * 8 * cases, abs=1e-4)


@pytest.mark.parametrize("bench, cases", START_BENCHES.items())
def test_startup_takes_the_last_rise_through_90_percent(bench, cases):
    # the sources dip until 14 us, the outputs until 12 us
    code, figures = simulate(bench, STAND_IN, {"known_ramp": 1, "known_dip": 1, "known_src_dip": 1})
    assert code == 0
    # the bench bounds its step at 100 ns, which places a sharp edge within 0.1 us
    assert figures["t90_us"] == pytest.approx([12.0] * 8 * cases, abs=0.1)
    assert figures["src_t90_us"] == pytest.approx([14.0] * 8 * cases, abs=0.1)


@pytest.mark.parametrize("bench, cases", START_BENCHES.items())
def test_settled_current_of_every_case(bench, cases):
    code, figures = simulate(bench, STAND_IN, {"known_ramp": 1, "known_settle0": 0.002, "known_src_settle0": -0.003})
    assert code == 0
    assert figures["settle_pct"] == pytest.approx(([0.2] + [0.0] * 7) * cases, abs=1e-4)
    assert figures["src_settle_pct"] == pytest.approx(([0.3] + [0.0] * 7) * cases, abs=1e-4)


def test_startup_overshoot_of_the_natural_starts():
    code, figures = simulate("startup", STAND_IN, {"known_ramp": 1, "known_peak": 0.05})
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx([5.0] * 16, rel=1e-3)
    assert figures["held_overshoot_pct"] == pytest.approx([5.0] * 8 * (START_CASES - 2), rel=1e-3)


def test_plain_ramp_overshoot_before_the_ramp_ends():
    # the stand-in reaches its full current at 1.5 V, 8.3 us into the ramp,
    # and peaks from 8.5 to 9.5 us; the held cases are read from their release
    params = {"known_ramp": 1, "known_ramp_top": 1.5, "known_peak": 0.05,
              "known_peak_start": "8.5u", "known_peak_stop": "9.5u"}
    code, figures = simulate("startup", STAND_IN, params)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx([5.0] * 8 + [0.0] * 8, abs=5e-3)
    assert figures["held_overshoot_pct"] == pytest.approx([0.0] * 8 * (START_CASES - 2), abs=1e-4)


@pytest.mark.parametrize("bench, cases", HELD_BENCHES.items())
def test_held_benches_read_no_natural_start(bench, cases):
    code, figures = simulate(bench, STAND_IN, {"known_ramp": 1, "known_peak": 0.05})
    assert code == 0
    assert figures["held_overshoot_pct"] == pytest.approx([5.0] * 8 * cases, rel=1e-3)
    assert "overshoot_pct" not in figures and "release_share" not in figures


@pytest.mark.parametrize("offset, share", [(0.3, 0.4), (0.1, 0.8)])
def test_release_share_where_the_injector_turns_on(offset, share):
    code, figures = simulate("startup", STAND_IN, {"known_ramp": 1, "known_release_offset": offset})
    assert code == 0
    assert figures["release_share"] == pytest.approx([share], abs=5e-3)


def test_release_share_bound_when_the_injector_never_turns_on():
    code, figures = simulate("startup", STAND_IN, {"known_ramp": 1, "known_release_offset": 1})
    assert code == 0
    # the sweep ends 0.35 V above the working vbp, where the stand-in's current is 0.30
    assert figures["release_share"] == pytest.approx([0.30], abs=5e-3)


@pytest.mark.parametrize("bench, cases", START_BENCHES.items())
def test_startup_that_never_arrives_reports_the_run_length(bench, cases):
    code, figures = simulate(bench, STAND_IN, {"known_stuck": 1})
    assert code == 0
    assert figures["t90_us"] == [60.0] * 8 * cases
    assert figures["settle_pct"] == pytest.approx([100.0] * 8 * cases, rel=1e-6)
    assert figures["src_t90_us"] == [60.0] * 8 * cases
    assert figures["src_settle_pct"] == pytest.approx([100.0] * 8 * cases, rel=1e-6)
    assert "overshoot_pct" not in figures and "held_overshoot_pct" not in figures


# The startup bench shares this check, but its release sweep would read the
# stand-in's late current too, because a B source's time is not zero in a dc
# sweep that follows a transient.
@pytest.mark.parametrize("bench, cases", HELD_BENCHES.items())
@pytest.mark.parametrize("gate, t90", [("0.02", 9.0), ("0.1", 60.0)])
def test_startup_case_ends_with_the_injector_gate_low(bench, cases, gate, t90):
    # the stand-in's injector gate sits at this voltage from 30 us, against 50 mV
    code, figures = simulate(bench, STAND_IN, {"known_ramp": 1, "known_late_gate": gate})
    assert code == 0
    assert figures["t90_us"] == pytest.approx([t90] * 8 * cases, rel=2e-3)


@pytest.mark.parametrize("bench, cases", START_BENCHES.items())
@pytest.mark.parametrize("fault", ["known_dead0", "known_injector"])
def test_startup_fails_from_an_operating_point_outside_the_working_state(fault, bench, cases):
    code, figures = simulate(bench, STAND_IN, {fault: 1})
    assert code == 0
    assert figures["t90_us"] == [60.0] * 8 * cases
    assert figures["src_t90_us"] == [60.0] * 8 * cases
    assert "overshoot_pct" not in figures
    assert "release_share" not in figures


def test_startup_fails_with_a_dead_source():
    # the four benches share their cases, so one stands for all
    code, figures = simulate("startup_vbp", STAND_IN, {"known_ramp": 1, "known_src_dead0": 1})
    assert code == 0
    assert figures["t90_us"] == [60.0] * 8 * 4
    assert figures["src_t90_us"] == [60.0] * 8 * 4
    assert "src_settle_pct" not in figures


@pytest.mark.parametrize("fault", ["known_dead0", "known_injector"])
def test_no_figures_outside_the_working_state(fault):
    for bench in ("op", "match", "supply"):
        code, figures = simulate(bench, STAND_IN, {fault: 1})
        assert code != 0
        assert not figures.get("iout_ua") and not figures.get("dev_pct") and not figures.get("change_pct")


LOOPS = "known_loops.spice"


def peak_db(quality):
    """Peak of a second-order low-pass over its dc value."""
    if quality <= 0.5 ** 0.5:
        return 0.0
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


@pytest.mark.parametrize("q_vbias, q_vcas", [(2.0, 0.5), (0.5, 3.0)])
def test_peaking_at_each_loop_node(q_vbias, q_vcas):
    code, figures = simulate("stability", LOOPS, {"known_q_vbias": q_vbias, "known_q_vcas": q_vcas})
    assert code == 0
    assert figures["peaking_db"] == pytest.approx([peak_db(q_vbias), peak_db(q_vcas)], abs=0.01)


@pytest.mark.parametrize("relative, expected", [(1.5, 0.6), (4.0, 0.8)])
def test_reference_loop_gain_from_the_added_current(relative, expected):
    code, figures = simulate("stability", LOOPS, {"known_r": relative})
    assert code == 0
    assert figures["loop_gain"] == pytest.approx([expected], rel=1e-3)


def test_stability_fails_on_a_missing_node(tmp_path):
    stand_in = (CASES / LOOPS).read_text().replace("xvcas vcas vss", "xvcas vcascode vss")
    (tmp_path / LOOPS).write_text(stand_in)
    code, figures = simulate("stability", tmp_path / LOOPS)
    assert code != 0
    assert "peaking_db" not in figures and "loop_gain" not in figures


def test_stability_needs_the_working_state():
    code, figures = simulate("stability", LOOPS, {"known_injector": 1})
    assert code != 0
    assert "peaking_db" not in figures and "loop_gain" not in figures


CORE_STAND_IN = "known_core.spice"
# current into vbias: 10 uA plus what the 50 MOhm source resistance adds at 0.6 V
IREP = (10e-6 + 1.8 / 50e6) / (1 + 60e3 / 50e6)


def test_copy_error_reads_each_output_gain():
    code, figures = simulate("core_copy", CORE_STAND_IN, {"known_copy0": "0.005", "known_copy1": "-0.003"})
    assert code == 0
    assert figures["irep_ua"] == pytest.approx([IREP * 1e6], rel=1e-4)
    assert figures["copy_error_pct"] == pytest.approx([0.5, 0.3] + [0.0] * 6, abs=1e-4)


@pytest.mark.parametrize("low, high, expected", [
    ("known_low0", "known_high1", [0.6, 0.5]),
    ("known_low1", "known_high0", [0.5, 0.6]),
])
def test_copy_error_takes_the_worse_end(low, high, expected):
    code, figures = simulate("core_copy", CORE_STAND_IN, {low: "40n", high: "40n"})
    assert code == 0
    worst = [40e-9 * swing / IREP * 100 for swing in expected]
    assert figures["copy_error_pct"][:2] == pytest.approx(worst, rel=1e-3)
    assert figures["copy_error_pct"][2:] == pytest.approx([0.0] * 6, abs=1e-4)


@pytest.mark.parametrize("params", [{"known_dead0": 1}, {"irep": 0}])
def test_copy_error_needs_the_working_state(params):
    code, figures = simulate("core_copy", CORE_STAND_IN, params)
    assert code != 0
    assert "copy_error_pct" not in figures


POWERDOWN = "known_powerdown.spice"


def wake_us(tau):
    """First-order rise to 90%, plus half of the 10 ns en edge."""
    return (tau * math.log(10) + 5e-9) * 1e6


@pytest.mark.parametrize("tau0, tau1", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_wake_up_time_of_each_output(tau0, tau1):
    # the sources take the time constants the other way round
    params = {"known_tau0": tau0, "known_tau1": tau1, "known_src_tau0": tau1, "known_src_tau1": tau0}
    code, figures = simulate("powerdown", POWERDOWN, params)
    assert code == 0
    expected = [wake_us(tau0), wake_us(tau1)] + [wake_us(2e-6)] * 6
    assert figures["wake_us"] == pytest.approx(expected * 2, rel=2e-3)
    expected = [wake_us(tau1), wake_us(tau0)] + [wake_us(2e-6)] * 6
    assert figures["src_wake_us"] == pytest.approx(expected * 2, rel=2e-3)
    assert figures["wake_peak_pct"] == pytest.approx([100.0] * 16, rel=1e-4)


@pytest.mark.parametrize("off0, off1", [("3n", "6n"), ("6n", "3n")])
def test_currents_with_en_low(off0, off1):
    code, figures = simulate("powerdown", POWERDOWN,
                             {"known_off_idle": "0.3u", "known_off0": off0, "known_off1": off1})
    assert code == 0
    assert figures["off_idd_na"] == pytest.approx([300.0, 300.0], rel=1e-3)
    expected = [float(off0[:-1]), float(off1[:-1])] + [0.0] * 6
    assert figures["off_iout_na"] == pytest.approx(expected * 2, abs=1e-3)


def test_source_currents_with_en_low():
    code, figures = simulate("powerdown", POWERDOWN, {"known_src_off0": "7n", "known_src_off1": "2n"})
    assert code == 0
    assert figures["off_isrc_na"] == pytest.approx(([7.0, 2.0] + [0.0] * 6) * 2, abs=1e-3)
    assert figures["off_iout_na"] == pytest.approx([0.0] * 16, abs=1e-3)
    # the sources draw from vdd, so their current counts in the supply's, beside
    # the stand-in's few pA of junction current
    assert figures["off_idd_na"] == pytest.approx([9.0, 9.0], abs=0.01)


def test_sources_that_never_turn_off():
    code, figures = simulate("powerdown", POWERDOWN, {"known_src_ignore_en": 1})
    assert code == 0
    assert figures["off_isrc_na"] == pytest.approx([10000.0] * 8 + [31 / 32 * 10000.0] * 8, rel=1e-3)
    assert figures["src_wake_us"] == [60.0] * 16
    assert figures["wake_us"] == pytest.approx([wake_us(2e-6)] * 16, rel=2e-3)


def test_wake_up_peak():
    code, figures = simulate("powerdown", POWERDOWN, {"known_bump1": 0.5})
    assert code == 0
    assert figures["wake_peak_pct"] == pytest.approx(([100.0, 112.5] + [100.0] * 6) * 2, rel=1e-3)


def test_current_after_an_en_cycle():
    code, figures = simulate("powerdown", POWERDOWN, {"known_drift0": 0.002})
    assert code == 0
    assert figures["cycle_change_pct"] == pytest.approx([0.2] + [0.0] * 7, abs=1e-4)
    assert figures["code_change_pct"] == pytest.approx([0.2] + [0.0] * 7, abs=1e-4)


def test_code_kept_through_power_down_fails():
    code, figures = simulate("powerdown", POWERDOWN, {"known_latch": 1})
    assert code == 0
    assert figures["cycle_change_pct"] == pytest.approx([0.0] * 8, abs=1e-4)
    assert figures["code_change_pct"] == pytest.approx([100 * (32 / 31 - 1)] * 8, rel=1e-3)


# levels of the clamped nodes in the stand-in, and each clamp's type
CLAMPS = {"vbp": (1.0, "p"), "vbpc": (1.2, "p"), "vbn": (0.7, "n"), "vbnc": (0.5, "n"),
          "vbias": (0.6, "n"), "vcas": (0.9, "n")}


def clamp_leakage_na():
    """Leakage of lone clamps at the stand-in's node levels, en high, in nA."""
    lines = ["* clamp leakage at the stand-in's levels", "vsupply vdd 0 1.8"]
    for node, (level, kind) in CLAMPS.items():
        lines.append(f"vdrain{node} drain{node} 0 {level}")
        if kind == "p":
            lines.append(f"x{node} drain{node} vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 "
                         "ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
        else:
            lines.append(f"x{node} drain{node} 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 "
                         "ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    currents = " + ".join(f"abs(i(vdrain{node}))" for node in CLAMPS)
    lines += [".control", "op", f"let leak = ({currents}) * 1e9", 'echo "leak_na = $&leak"',
              ".endc", ".end", ""]
    code, figures = run_deck("\n".join(lines))
    assert code == 0
    return figures["leak_na"][0]


def test_clamp_leakage_reads_replicas_at_the_node_levels():
    expected = clamp_leakage_na()
    assert expected > 0
    code, figures = simulate("powerdown", POWERDOWN)
    assert code == 0
    assert figures["clamp_leak_na"] == pytest.approx([expected], rel=1e-3)
    assert figures["clamp_share_pct"] == pytest.approx([expected * 1e-9 / 10e-6 * 100], rel=1e-3)


@pytest.mark.parametrize("node", CLAMPS)
def test_powerdown_fails_on_a_missing_clamped_node(tmp_path, node):
    stand_in = (CASES / POWERDOWN).read_text().replace(f"r{node} {node} ", f"r{node} lost{node} ")
    (tmp_path / POWERDOWN).write_text(stand_in)
    code, figures = simulate("powerdown", tmp_path / POWERDOWN)
    assert code != 0
    assert "clamp_leak_na" not in figures and "clamp_share_pct" not in figures


def test_wake_up_that_never_arrives_reports_the_window():
    code, figures = simulate("powerdown", POWERDOWN, {"known_stuck": 1})
    assert code == 0
    assert figures["wake_us"] == [60.0] * 16
    assert "wake_peak_pct" not in figures
    assert figures["cycle_change_pct"] == pytest.approx([100.0] * 8, rel=1e-6)
    assert figures["code_change_pct"] == pytest.approx([100.0] * 8, rel=1e-6)


def test_outputs_that_never_turn_off_fail():
    code, figures = simulate("powerdown", POWERDOWN, {"known_ignore_en": 1})
    assert code == 0
    assert figures["off_iout_na"] == pytest.approx([10000.0] * 8 + [31 / 32 * 10000.0] * 8, rel=1e-3)
    assert figures["wake_us"] == [60.0] * 16


@pytest.mark.parametrize("fault", ["known_dead0", "known_injector", "known_src_dead0"])
def test_powerdown_needs_the_working_state(fault):
    code, figures = simulate("powerdown", POWERDOWN, {fault: 1})
    assert code != 0
    assert not figures


PSR = "known_psr.spice"
PSR_FREQUENCIES = {"psr_dc": 10.0, "psr_100khz": 1e5, "psr_1mhz": 1e6, "psr_10mhz": 1e7}


def low_pass(gain, pole, frequency):
    return 100 * gain / math.hypot(1, frequency / pole)


def high_pass(gain, pole, frequency):
    ratio = frequency / pole
    return 100 * gain * ratio / math.hypot(1, ratio)


@pytest.mark.parametrize("pole", [1e6, 3e5])
def test_psr_reads_a_first_order_response_at_both_ends(pole):
    params = {"known_low_pole": pole, "known_high_pole": pole}
    code, figures = simulate("psr", PSR, params)
    assert code == 0
    for name, frequency in PSR_FREQUENCIES.items():
        expected = [low_pass(0.02, pole, frequency), high_pass(0.03, pole, frequency)] + [1.0] * 6
        assert figures[name] == pytest.approx(expected, rel=2e-3, abs=1e-6), name
    # the low-pass peaks at the sweep's first point, the high-pass at its last
    peaks = [low_pass(0.02, pole, 10.0), high_pass(0.03, pole, 1e8)] + [1.0] * 6
    assert figures["psr_peak"] == pytest.approx(peaks, rel=2e-3)
    # the sources take the two responses the other way round
    for name, frequency in (("src_psr_dc", 10.0), ("src_psr_1mhz", 1e6), ("src_psr_10mhz", 1e7)):
        expected = [high_pass(0.03, pole, frequency), low_pass(0.02, pole, frequency)] + [1.0] * 6
        assert figures[name] == pytest.approx(expected, rel=2e-3, abs=1e-6), name
    peaks = [high_pass(0.03, pole, 1e8), low_pass(0.02, pole, 10.0)] + [1.0] * 6
    assert figures["src_psr_peak"] == pytest.approx(peaks, rel=2e-3)


def test_psr_reads_both_filtered_nodes():
    code, figures = simulate("psr", PSR)
    assert code == 0
    assert figures["vbias_ripple_mv"] == pytest.approx([500.0], rel=1e-4)
    assert figures["filtered_ripple_mv"] == pytest.approx([250.0], rel=1e-4)


def test_psr_fails_on_a_missing_node(tmp_path):
    stand_in = (CASES / PSR).read_text().replace("vbias_filtered", "vbias_out")
    (tmp_path / PSR).write_text(stand_in)
    code, _ = simulate("psr", tmp_path / PSR)
    assert code != 0


@pytest.mark.parametrize("fault", ["known_injector", "known_src_dead0"])
def test_psr_needs_the_working_state(fault):
    code, figures = simulate("psr", PSR, {fault: 1})
    assert code != 0
    assert not figures


def test_slow_edges_peak():
    # a bump of b peaks at (1 + 4 b)^2 / (16 b) of the current, for b above 1/4
    code, figures = simulate("powerdown_slow", POWERDOWN, {"known_bump1": 0.5, "known_src_bump0": 0.75})
    assert code == 0
    assert figures["peak_pct"] == pytest.approx([100.0, 112.5] + [100.0] * 6, rel=1e-3)
    assert figures["src_peak_pct"] == pytest.approx([400 / 3] + [100.0] * 7, rel=1e-3)
    assert figures["change_pct"] == pytest.approx([0.0] * 8, abs=1e-4)


def test_slow_edges_current_after_the_edges():
    code, figures = simulate("powerdown_slow", POWERDOWN, {"known_drift0": 0.002})
    assert code == 0
    assert figures["change_pct"] == pytest.approx([0.2] + [0.0] * 7, abs=1e-4)


def test_slow_edges_stuck_state_fails():
    code, figures = simulate("powerdown_slow", POWERDOWN, {"known_stuck": 1})
    assert code == 0
    assert figures["change_pct"] == pytest.approx([100.0] * 8, rel=1e-6)
    assert "peak_pct" not in figures


@pytest.mark.parametrize("fault", ["known_dead0", "known_injector"])
def test_slow_edges_need_the_working_state(fault):
    code, figures = simulate("powerdown_slow", POWERDOWN, {fault: 1})
    assert code != 0
    assert not figures
