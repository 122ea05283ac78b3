from pathlib import Path

import pytest

from hvst import corners

REPO = Path(__file__).resolve().parents[1]


def test_corners_come_from_the_limits_file():
    found = corners.limits_corners(REPO / corners.LIMITS)
    assert [c.name for c in found] == ["typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C"]
    assert found[1] == corners.SLOW


@pytest.mark.parametrize("text, message", [("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
                                           ("[[corner]]\nname = 'x'\n", "lacks"),
                                           ("[[corner\n", "garbled"),
                                           ("[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 3.3\ntemp = 25\n",
                                            "unknown process 'nokit'"),
                                           ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 3.3\ntemp = 25.5\n",
                                            "not a whole number")])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.limits_corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read limits file"):
        corners.limits_corners(tmp_path / "limits.toml")


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="no corner nokit_3p30V_25C"):
        corners.corner("nokit_3p30V_25C", REPO / corners.LIMITS)


@pytest.mark.parametrize("text, value", [("-40", -40), ("125", 125), ("-40.0", -40), (25, 25)])
def test_whole_temperatures_are_read(text, value):
    assert corners.temperature(text, "test") == value


@pytest.mark.parametrize("text", ["-40.9", "-39.1", "125.5", "0.01", "x", "", "nan", "inf"])
def test_temperature_not_a_whole_number_fails(text):
    with pytest.raises(corners.CornerError, match="temperature"):
        corners.temperature(text, "test")


def test_named_and_derived_conditions_compare_by_value():
    named = corners.Condition("ss", 3.0, 125, "slow_3p00V_125C")
    assert named == corners.SLOW
    assert named.name == "slow_3p00V_125C"
    assert corners.SLOW.name == "ss_3p00V_125C"
    assert corners.Condition("fs", 3.0, -40).name == "fs_3p00V_m40C"


def test_model_lines_set_the_process():
    assert corners.models("sf").endswith("cornerMOShv.lib mos_sf")
    header = corners.header("ff").splitlines()
    assert [line for line in header if "cornerMOShv" in line][0].endswith("mos_ff")
    assert [line for line in header if "cornerDIO" in line][0].endswith("dio_ff")
