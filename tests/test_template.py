import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hvst import kit, template

REPO = Path(__file__).resolve().parents[1]

# each rule one grid step past the value at which the 16-track template breaks, with the condition that
# fails, and the last value that keeps it
PAST_LIMIT = [
    ("TGO.e", 0.82, "ThickGateOx covers the ties by TGO.a"),
    ("TGO.a", 0.285, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.a", 0.185, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.a", 0.10, "flipped rows keep pSD.b between pSD bands"),
    ("Cnt.b", 0.325, "tie contacts on a site pitch keep Cnt.b"),
    ("Cnt.c", 0.085, "ThickGateOx covers the ties by TGO.a"),
    ("Cnt.e", 1.125, "the channel holds a Metal1 track"),
    ("Cnt.g1", 1.425, "nMOS zone keeps NW.d1 from the NWell"),
    ("pSD.c1", 0.115, "pSD.c1 holds at the tap's sides"),
    ("pSD.b", 0.365, "flipped rows keep pSD.b between pSD bands"),
    ("pSD.d1", 1.355, "nMOS zone keeps NW.d1 from the NWell"),
    ("pSD.i1", 1.285, "nMOS gate keeps pSD.j1 from the pSD band"),
    ("pSD.i1", 0.21, "pMOS GatPoly end keeps Gat.d from the tie"),
    ("pSD.j1", 1.285, "nMOS gate keeps pSD.j1 from the pSD band"),
    ("pSD.j1", 0.21, "nMOS GatPoly end keeps Gat.d from the tie"),
    ("NW.c1", 1.945, "nMOS zone keeps NW.d1 from the NWell"),
    ("NW.d1", 1.945, "nMOS zone keeps NW.d1 from the NWell"),
    ("Act.b", 0.435, "nMOS Activ keeps Act.b from the tie"),
    ("Act.b", 0.04, "pSD.c1 holds at the tap's sides"),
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

AT_LIMIT = [
    ("TGO.e", 0.825),
    ("TGO.a", 0.28),
    ("Cnt.a", 0.18),
    ("Cnt.a", 0.105),
    ("Cnt.b", 0.32),
    ("Cnt.c", 0.08),
    ("Cnt.e", 1.12),
    ("Cnt.g1", 1.42),
    ("pSD.c1", 0.11),
    ("pSD.b", 0.36),
    ("pSD.d1", 1.35),
    ("pSD.i1", 1.28),
    ("pSD.i1", 0.215),
    ("pSD.j1", 1.28),
    ("pSD.j1", 0.215),
    ("NW.c1", 1.94),
    ("NW.d1", 1.94),
    ("Act.b", 0.43),
    ("Act.b", 0.045),
    ("Gat.c", 0.36),
    ("Gat.d", 0.25),
    ("M1.b", 0.21),
    ("M1.c1", 0.25),
    ("Mn.a", 0.27),
    ("Mn.b", 0.28),
    ("Mn.c", 0.04),
    ("V1.a", 0.22),
    ("V1.c", 0.025),
]

# y values of the architecture's derivation at 14 tracks
AT_14_TRACKS = {
    "height": 5.88,
    "n_bottom": 0.58,
    "n_top_max": 1.58,
    "p_bottom_min": 3.30,
    "p_top": 5.30,
    "nwell_bottom": 2.68,
    "psd_bottom": 2.90,
    "psd_top": 5.70,
}


def run_template(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "hvst.template", *args], capture_output=True, text=True,
                          env=env, cwd=REPO.parent)


def test_kit_table_derivation():
    t = template.load()
    assert t.row_tracks == template.ROW_TRACKS == 16
    assert t.site == pytest.approx(0.48)
    assert t.height == pytest.approx(6.72)
    assert t.tgo_overhang == pytest.approx(0.43)
    assert t.tie_psd_half == pytest.approx(0.18)
    assert t.n_bottom == pytest.approx(0.58)
    assert t.n_top_max == pytest.approx(1.58)
    assert t.p_bottom_min == pytest.approx(4.14)
    assert t.p_top == pytest.approx(6.14)
    assert t.nwell_bottom == pytest.approx(3.52)
    assert t.psd_bottom == pytest.approx(3.74)
    assert t.psd_top == pytest.approx(6.54)
    assert t.edge_pgate == pytest.approx(0.40)
    assert t.edge_pactiv == pytest.approx(0.18)
    assert t.nwell_side == pytest.approx(0.51)
    assert t.channel == [5, 6, 7, 8, 9]
    assert (t.n_inner, t.p_inner) == (3, 12)


@pytest.mark.parametrize("name, value", AT_14_TRACKS.items())
def test_derivation_at_14_tracks(name, value):
    assert getattr(template.load(tracks=14), name) == pytest.approx(value)


@pytest.mark.parametrize("tracks, channel", [(14, [5, 6, 7]), (15, [5, 6, 7, 8]), (16, [5, 6, 7, 8, 9])])
def test_channel_of_each_height(tracks, channel):
    assert template.load(tracks=tracks).channel == channel


def test_nwell_bottom_follows_the_pmos_zone(rule_table):
    t = template.load(rule_table({"NW.c1": 0.80}))
    assert t.nwell_bottom == pytest.approx(t.p_bottom_min - 0.80)


def test_sixteen_tracks_keep_the_template():
    template.load(tracks=16)


def test_seventeen_tracks_break_the_template():
    with pytest.raises(template.TemplateError, match="row of at most 16 tracks"):
        template.load(tracks=17)


def test_thirteen_tracks_keep_the_template():
    template.load(tracks=13)


def test_twelve_tracks_break_the_template():
    with pytest.raises(template.TemplateError, match="nMOS zone keeps NW.d1 from the NWell"):
        template.load(tracks=12)


@pytest.mark.parametrize("changes, value, failure", [
    ({}, 0.51, "NWell side overhang keeps NW.e1 around the ntap1"),
    ({"NW.c1": 0.80}, 0.62, "NWell side overhang keeps NW.c1 from the pMOS Activ"),
])
def test_nwell_side_overhang_at_its_limit_and_a_grid_step_under(rule_table, changes, value, failure):
    t = template.load(rule_table(changes))
    assert t.nwell_side == pytest.approx(value)
    t.check()
    t.nwell_side = round(value - t.grid, 6)
    with pytest.raises(template.TemplateError, match=re.escape(failure)):
        t.check()


def test_derived_values_are_on_the_rounding_grid():
    for name, value, *_ in template.load().steps:
        if isinstance(value, float):
            assert value == round(value, 2), name


def test_tracks_and_track_lines():
    t = template.load()
    assert t.tracks(3) == [0.48, 0.96]
    assert t.track_y(16) == pytest.approx(t.height)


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
        shown = f"{value:7.3f} um" if isinstance(value, float) else f"{value:>10}"
        assert any(line.startswith(name) and f"{shown}  {expression}" in line for line in lines), name


@pytest.mark.parametrize("name, value", [
    ("site width", "0.480"),
    ("row height", "6.720"),
    ("ThickGateOx overhang", "0.430"),
    ("tie pSD half height", "0.180"),
    ("nMOS Activ bottom", "0.580"),
    ("pMOS Activ top", "6.140"),
    ("NWell bottom", "3.520"),
    ("NWell side overhang", "0.510"),
])
def test_report_values_of_the_kit_table(report, name, value):
    assert re.search(rf"^{re.escape(name)} +{value} um  ", report.stdout, re.MULTILINE)


def test_report_at_another_height():
    result = run_template("--tracks", "14")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^row height +5.880 um  14 Metal1 tracks of 0.42$", result.stdout, re.MULTILINE)


def test_report_past_the_greatest_height_exits_1():
    result = run_template("--tracks", "17")
    assert result.returncode == 1
    assert "row of at most 16 tracks" in result.stderr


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
