"""Known-answer tests of the source array's copy bench, on a stand-in array."""

import pytest

from benchsim import simulate

STAND_IN = "known_source.spice"
# current out of vbiasp: 5 uA plus what the 50 MOhm sink resistance draws at 1.5 V
IREPLICA = (5e-6 + 1.8 / 50e6) / (1 + 60e3 / 50e6)


def test_copy_error_reads_each_source_gain():
    code, figures = simulate("source_copy", STAND_IN, {"known_copy0": "0.005", "known_copy1": "-0.003"})
    assert code == 0
    assert figures["ireplica_ua"] == pytest.approx([IREPLICA * 1e6], rel=1e-4)
    assert figures["copy_error_pct"] == pytest.approx([0.5, 0.3] + [0.0] * 6, abs=1e-4)


# Each of the first two sources has a slope at both ends of the sweep, which
# ends 0.6 V below the knee and 0.8 V above it, so the low end is worse at
# 40 nA/V below and 20 nA/V above, and the high end in the other order.
@pytest.mark.parametrize("slopes, expected", [
    ({"known_low0": "40n", "known_high0": "20n", "known_low1": "20n", "known_high1": "40n"}, [24e-9, 32e-9]),
    ({"known_low0": "20n", "known_high0": "40n", "known_low1": "40n", "known_high1": "20n"}, [32e-9, 24e-9]),
])
def test_copy_error_takes_the_worse_end(slopes, expected):
    code, figures = simulate("source_copy", STAND_IN, slopes)
    assert code == 0
    worst = [current / (2 * IREPLICA) * 100 for current in expected]
    assert figures["copy_error_pct"][:2] == pytest.approx(worst, rel=1e-3)
    assert figures["copy_error_pct"][2:] == pytest.approx([0.0] * 6, abs=1e-4)


@pytest.mark.parametrize("params", [{"known_dead0": 1}, {"ireplica": 0}])
def test_copy_error_needs_the_working_state(params):
    code, figures = simulate("source_copy", STAND_IN, params)
    assert code != 0
    assert "copy_error_pct" not in figures
