"""Known-answer tests of the trim block's and the start-up's own benches, on stand-in cells."""

import pytest

from benchsim import simulate


def test_injector_currents_read_at_the_pins():
    code, figures = simulate("startup_cell", "known_startup.spice")
    assert code == 0
    assert figures["injector_na"] == pytest.approx([0.003], rel=1e-3)
    assert figures["injector_cascode_na"] == pytest.approx([0.002], rel=1e-3)


@pytest.mark.parametrize("params", [{"known_share": 0.2}, {"known_gate": 0.5}])
def test_injector_needs_the_working_state(params):
    code, figures = simulate("startup_cell", "known_startup.spice", params)
    assert code != 0
    assert "injector_na" not in figures


def test_trim_ratios_of_exact_units():
    code, figures = simulate("trim_cell", "known_trim.spice")
    assert code == 0
    assert figures["low_ratio"] == pytest.approx([0.75], rel=1e-6)
    assert figures["high_ratio"] == pytest.approx([39 / 32], rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx([0.0], abs=1e-4)


# a 0.4% error at code 0 and a 0.7% error at code 15: the worse one is read
@pytest.mark.parametrize("params, expected", [
    ({"known_low_error": 0.004, "known_high_error": -0.007}, 0.7),
    ({"known_low_error": -0.007, "known_high_error": 0.004}, 0.7),
])
def test_trim_ratio_error_takes_the_worse_end(params, expected):
    code, figures = simulate("trim_cell", "known_trim.spice", params)
    assert code == 0
    assert figures["ratio_error_pct"] == pytest.approx([expected], rel=1e-3)


def test_trim_ratios_need_the_working_state():
    code, figures = simulate("trim_cell", "known_trim.spice", {"known_dead": 1})
    assert code != 0
    assert "ratio_error_pct" not in figures
