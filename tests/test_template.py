import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hvst import kit, template

REPO = Path(__file__).resolve().parents[1]

PAST_LIMIT = [
    ("TGO.e", 0.82, "ThickGateOx covers the ties by TGO.a"),
    ("TGO.a", 0.285, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.a", 0.10, "flipped rows keep pSD.b between cell pSD"),
    ("Cnt.a", 0.185, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.b", 0.325, "tie contacts on a site pitch keep Cnt.b"),
    ("Cnt.c", 0.085, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.c", 0.295, "a tie contact on a site line fits the inset tie"),
    ("Cnt.g1", 2.315, "pMOS zone holds a device"),
    ("pSD.c1", 0.115, "pSD.c1 holds at the tap's sides"),
    ("NW.e1", 0.10, "NWell reaches past the cell's sides"),
    ("pSD.b", 0.365, "flipped rows keep pSD.b between cell pSD"),
    ("pSD.d1", 2.245, "pMOS zone holds a device"),
    ("pSD.i1", 0.21, "pMOS GatPoly end keeps Gat.d from the tie"),
    ("pSD.i1", 0.845, "nMOS gate keeps pSD.j1 from the cell pSD"),
    ("pSD.j1", 0.21, "nMOS GatPoly end keeps Gat.d from the tie"),
    ("pSD.j1", 0.845, "nMOS gate keeps pSD.j1 from the cell pSD"),
    ("NW.d1", 0.17, "nMOS gate keeps pSD.j1 from the cell pSD"),
    ("NW.d1", 3.275, "nMOS zone holds a device"),
    ("NW.c1", 0.17, "nMOS gate keeps pSD.j1 from the cell pSD"),
    ("NW.c1", 2.835, "pMOS zone holds a device"),
    ("Act.a", 2.365, "pMOS zone holds a device"),
    ("Act.b", 0.04, "pSD.c1 holds at the tap's sides"),
    ("Act.b", 0.435, "nMOS Activ keeps Act.b from the tie"),
    ("Gat.c", 0.365, "nMOS GatPoly end keeps Gat.d from the tie"),
    ("Gat.c", 0.365, "pMOS GatPoly end keeps Gat.d from the tie"),
    ("Gat.d", 0.255, "nMOS GatPoly end keeps Gat.d from the tie"),
    ("Gat.d", 0.255, "pMOS GatPoly end keeps Gat.d from the tie"),
    ("M1.b", 0.215, "trunks on adjacent tracks keep M1.b"),
    ("M1.c1", 0.255, "rails keep M1.b from a drain strap"),
    ("Mn.a", 0.275, "pins on adjacent tracks keep Mn.b"),
    ("Mn.b", 0.285, "pins on adjacent tracks keep Mn.b"),
    ("Mn.c", 0.045, "pins on adjacent tracks keep Mn.b"),
    ("V1.a", 0.225, "trunks on adjacent tracks keep M1.b"),
    ("V1.c", 0.03, "trunks on adjacent tracks keep M1.b"),
]

INSIDE_LIMIT = [
    ("TGO.e", 0.825),
    ("TGO.a", 0.28),
    ("Cnt.a", 0.105),
    ("Cnt.a", 0.18),
    ("Cnt.b", 0.315),
    ("Cnt.c", 0.08),
    ("Cnt.g1", 2.30),
    ("pSD.c1", 0.11),
    ("NW.e1", 0.105),
    ("pSD.b", 0.355),
    ("pSD.d1", 2.23),
    ("pSD.i1", 0.225),
    ("pSD.i1", 0.83),
    ("pSD.j1", 0.215),
    ("pSD.j1", 0.835),
    ("NW.d1", 0.185),
    ("NW.d1", 3.27),
    ("NW.c1", 0.185),
    ("NW.c1", 2.83),
    ("Act.a", 2.36),
    ("Act.b", 0.045),
    ("Act.b", 0.425),
    ("Gat.c", 0.355),
    ("Gat.d", 0.245),
    ("M1.b", 0.21),
    ("M1.c1", 0.245),
    ("Mn.a", 0.26),
    ("Mn.b", 0.275),
    ("Mn.c", 0.035),
    ("V1.a", 0.22),
    ("V1.c", 0.025),
]

AT_LIMIT = [
    ("Cnt.b", 0.32),
    ("Cnt.g1", 2.31),
    ("pSD.b", 0.36),
    ("pSD.d1", 2.24),
    ("pSD.i1", 0.215),
    ("pSD.i1", 0.84),
    ("pSD.j1", 0.84),
    ("NW.d1", 0.175),
    ("NW.c1", 0.175),
    ("NW.e1", 0.11),
    ("Act.b", 0.43),
    ("Gat.c", 0.36),
    ("Gat.d", 0.25),
    ("M1.c1", 0.25),
    ("Mn.a", 0.27),
    ("Mn.b", 0.28),
    ("Mn.c", 0.04),
]


def run_template(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "hvst.template", *args], capture_output=True, text=True,
                          env=env, cwd=REPO.parent)


def test_kit_table_derivation():
    t = template.load()
    assert t.site == pytest.approx(0.48)
    assert t.height == pytest.approx(7.56)
    assert t.tgo_overhang == pytest.approx(0.43)
    assert t.tie_psd_half == pytest.approx(0.18)
    assert t.n_bottom == pytest.approx(0.58)
    assert t.p_top == pytest.approx(6.98)
    assert t.psd_inset == pytest.approx(0.16)


def test_derived_values_are_on_the_rounding_grid():
    for name, value, *_ in template.load().steps:
        assert value == round(value, 2), name


def test_tracks_and_track_lines():
    t = template.load()
    assert t.tracks(3) == [0.48, 0.96]
    assert t.track_y(18) == pytest.approx(t.height)


def test_up_and_down_round_away_from_the_rule():
    assert template.up(0.4125) == 0.42
    assert template.up(0.42) == 0.42
    assert template.down(3.385) == 3.38
    assert template.down(5.17) == 5.17


@pytest.mark.parametrize("rule, value, failure", PAST_LIMIT)
def test_rule_past_its_limit_breaks_the_template(rule_table, rule, value, failure):
    path = rule_table({rule: value})
    with pytest.raises(template.TemplateError, match=re.escape(failure)) as error:
        template.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("rule, value", INSIDE_LIMIT)
def test_rule_inside_its_limit_keeps_the_template(rule_table, rule, value):
    template.load(rule_table({rule: value}))


@pytest.mark.parametrize("rule, value", AT_LIMIT)
def test_rule_exactly_at_its_limit_keeps_the_template(rule_table, rule, value):
    template.load(rule_table({rule: value}))


@pytest.mark.parametrize("value", [0.285, 0.29])
def test_tie_contact_inside_and_at_its_limit_keeps_the_template(rule_table, value):
    # Cnt.c meets TGO.a long before the tie contact (PAST_LIMIT): with ThickGateOx widened,
    # only the tie contact on a site line holds it, and 0.29 leaves it exactly the tie inset
    template.load(rule_table({"Cnt.c": value, "TGO.e": 1.30}))


def test_missing_rule_is_a_kit_error(rule_table):
    with pytest.raises(kit.KitError, match="'TGO_e'"):
        template.load(rule_table(drop=["TGO.e"]))


@pytest.fixture(scope="module")
def report():
    return run_template()


def test_report_prints_every_derivation(report):
    assert report.returncode == 0, report.stderr
    lines = report.stdout.splitlines()
    assert lines[0] == f"row template from {kit.root() / kit.RULE_TABLE}"
    for name, value, expression, _ in template.load().steps:
        assert any(line.startswith(name) and f"{value:7.3f} um  {expression}" in line for line in lines), name


@pytest.mark.parametrize("name, value", [
    ("site width", "0.480"),
    ("row height", "7.560"),
    ("ThickGateOx overhang", "0.430"),
    ("tie pSD half height", "0.180"),
    ("nMOS Activ bottom", "0.580"),
    ("pMOS Activ top", "6.980"),
    ("cell pSD inset from the cell's sides", "0.160"),
])
def test_report_values_of_the_kit_table(report, name, value):
    assert re.search(rf"^{re.escape(name)} +{value} um  ", report.stdout, re.MULTILINE)


def test_report_of_a_garbled_table_exits_1(cases):
    result = run_template(str(cases / "garbled_rules.json"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert "garbled rule table" in result.stderr


def test_report_of_a_broken_template_exits_1(rule_table):
    result = run_template(str(rule_table({"Cnt.b": 0.4})))
    assert result.returncode == 1
    assert "tie contacts on a site pitch keep Cnt.b" in result.stderr
