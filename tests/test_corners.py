import pytest

from ribflo import corners
from ribflo.freq import MeasureError


def test_locked_corner_as_the_lock_holds_it():
    setting = corners.corner("slow_cold")
    assert (setting["process"], setting["temp"], setting["vdd"], setting["res"]) == ("ss", -20, 1.1, "wcs")


@pytest.mark.parametrize("name,field,value,base", [
    ("ss_cold_hv", "vdd", 1.3, "slow_cold"),
    ("ff_hot_lv", "vdd", 1.1, "fast_hot"),
    ("ss_rc_bcs", "res", "bcs", "slow_cold"),
    ("ff_rc_wcs", "cap", "wcs", "fast_hot"),
    ("fast_room", "temp", 27, "fast_hot"),
])
def test_crossing_moves_one_setting(name, field, value, base):
    setting, original = corners.corner(name), corners.corner(base)
    assert setting[field] == value != original[field]
    assert setting["process"] == original["process"]


def test_header_names_the_libraries():
    text = corners.header(corners.corner("ff_hot_lv"), "/kit")
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in text
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs" in text
    assert ".temp 80" in text and ".param vdd=1.1" in text


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="no corner nokit"):
        corners.corner("nokit")


def test_missing_or_garbled_lock_fails(tmp_path):
    with pytest.raises(MeasureError):
        corners.corner("typical", tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]\nname = typical\n")
    with pytest.raises(MeasureError):
        corners.corner("typical", tmp_path / "bad.toml")
