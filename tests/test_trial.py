from hvst import trial


def test_scratch_configuration_includes_the_limits_and_names_the_height():
    text = trial.config("build/trial/15", 15, ["hvst_tap_1", "hvst_c2_1"])
    lines = text.splitlines()
    assert lines[0] == 'include = "signoff/hvst.limits.toml"'
    assert 'name = "trial-15"' in lines
    assert 'cells = ["hvst_tap_1", "hvst_c2_1"]' in lines
    assert 'layout = "build/trial/15/gds/{cell}.gds"' in lines
    assert 'lef = ["build/trial/15/hvst.lef"]' in lines
    assert 'tap = "hvst_tap_1"' in lines


def test_trial_runs_the_drawn_checks_but_pex():
    assert trial.CHECKS == ("drc", "abutment", "lvs", "lef", "original")
