"""Known-answer tests of the core's feed figure."""

import pytest

from benchsim import simulate

STAND_IN = "known_core.spice"
# current into vbias: 10 uA plus what the 50 MOhm source resistance adds at 0.6 V
IREP = (10e-6 + 1.8 / 50e6) / (1 + 60e3 / 50e6)


def test_feed_error_reads_the_gain():
    code, figures = simulate("core_copy", STAND_IN, {"known_feed": "0.004"})
    assert code == 0
    assert figures["feed_ua"] == pytest.approx([IREP / 2 * 1.004 * 1e6], rel=1e-4)
    assert figures["feed_copy_error_pct"] == pytest.approx([0.4], abs=1e-4)
    assert figures["copy_error_pct"] == pytest.approx([0.0] * 8, abs=1e-4)


@pytest.mark.parametrize("slope", [20e-9, -20e-9])
def test_feed_error_takes_the_worse_end(slope):
    code, figures = simulate("core_copy", STAND_IN, {"known_feed": "-0.002", "known_feed_slope": slope})
    assert code == 0

    # the feed is held at 0.6 V and swept from 0.4 to 1.5 V
    ends = [-0.002 + slope * (volts - 0.6) / (IREP / 2) for volts in (0.4, 1.5)]
    worst = max(abs(error) for error in ends) * 100
    assert figures["feed_copy_error_pct"] == pytest.approx([worst], rel=1e-3)


def test_feed_error_needs_the_working_state():
    code, figures = simulate("core_copy", STAND_IN, {"known_dead_feed": 1})
    assert code != 0
    assert "feed_copy_error_pct" not in figures
    assert "copy_error_pct" not in figures
