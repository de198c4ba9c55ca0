"""Known-answer tests of the crossings script."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import crossings

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim_code = 14
iout_ua = 9.86144
No. of Data Rows : 1
iout_ua = 10.2
t90_case0_out0      =  7.03020e-06
"""


def test_figures_read_from_a_run_log():
    figures, garbled = crossings.parse_figures(LOG, {"iout_ua", "trim_code"})
    assert figures == {"trim_code": [14.0], "iout_ua": [9.86144, 10.2]}
    assert not garbled


def test_an_unreadable_figure_fails():
    figures, garbled = crossings.parse_figures("iout_ua = nan(ind)\n", {"iout_ua"})
    assert garbled == {"iout_ua"}
    assert crossings.judge({"min": 9.5}, figures.get("iout_ua", []), "iout_ua" in garbled) == (False, "unread figure")


def test_a_missing_figure_fails():
    figures, _ = crossings.parse_figures(LOG, {"peaking_db"})
    assert crossings.judge({"max": 1.0}, figures.get("peaking_db", [])) == (False, "no figure")


@pytest.mark.parametrize("values", [[9.4, 10.0], [10.0, 9.4]])
def test_any_value_outside_fails_in_either_order(values):
    assert crossings.judge({"min": 9.5, "max": 10.5}, values) == (False, "9.4 to 10")
    assert crossings.judge({"min": 9.0, "max": 10.5}, values) == (True, "9.4 to 10")


def test_a_lone_maximum_is_not_met_by_a_negative_value():
    assert crossings.judge({"max": 0.8}, [-0.5])[0] is False
    assert crossings.judge({"max": 1.0}, [0.0]) == (True, "0")


def test_run_folder_parameters():
    keys = {"temp", "vdd", "code"}
    assert crossings.parse_at("ss_cold_low_temp_27_vdd_1.62", "ss_cold_low", keys) == {"temp": 27, "vdd": 1.62}
    assert crossings.parse_at("sf", "sf", keys) == {}
    with pytest.raises(ValueError):
        crossings.parse_at("sf_noise_3", "sf", keys)


def test_rows_come_from_the_specification():
    config = crossings.load_config(crossings.CONFIG)
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["stability"]["max"] == 1.0
    assert rows["trimmed_current"]["at"] == {"temp": 27, "vdd": [1.62, 1.98]}
    assert rows["trim_step"]["min"] == 1.0
    judged = {row["name"] for row in crossings.rows_for(config["spec"], "op")}
    assert judged == {"function_corners"}
    assert crossings.applies(rows["trimmed_current"], {"temp": 27, "vdd": 1.98})
    assert not crossings.applies(rows["trimmed_current"], {})
    assert {corner["name"] for corner in config["own_corners"]} >= {"ss_cold_low", "ff_hot_low", "sf", "fs"}
