import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hvst import corners, hold, kit, ngspice, sizing_table

ROOT = Path(__file__).resolve().parents[1]
MODELS = kit.root() / "libs.tech/ngspice/models"
HEADER = (f"* typ_3p30V_25C\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerMOShv.lib mos_tt\n"
          f".lib {MODELS}/cornerRES.lib res_typ\n.option seed=1\n.temp 25\n.param vdd=3.3\n")


def test_header_sets_the_process_on_the_hv_library_alone():
    text = hold.header(HEADER, "fs")
    assert f".lib {MODELS}/cornerMOShv.lib mos_fs" in text.splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt" in text.splitlines()
    assert "res_typ" in text


def test_header_with_a_quoted_hv_path_is_set():
    quoted = HEADER.replace(f"{MODELS}/cornerMOShv.lib", f'"{MODELS}/cornerMOShv.lib"')
    text = hold.header(quoted, "sf")
    assert f'.lib "{MODELS}/cornerMOShv.lib" mos_sf' in text.splitlines()
    assert "cornerMOShv.lib\" mos_tt" not in text


@pytest.mark.parametrize("change, message", [
    (lambda h: h.replace(f".lib {MODELS}/cornerMOShv.lib mos_tt\n", ""), "0 cornerMOShv.lib lines"),
    (lambda h: h + f".lib {MODELS}/cornerMOShv.lib mos_ss\n", "2 cornerMOShv.lib lines"),
    (lambda h: h.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib"), "cannot be set to fs"),
    (lambda h: h.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib res_typ"), "cannot be set to fs"),
    (lambda h: h.replace(f".lib {MODELS}/cornerMOShv.lib", f".include {MODELS}/cornerMOShv.lib"),
     "cannot be set to fs"),
])
def test_header_without_one_settable_hv_line_fails(change, message):
    with pytest.raises(hold.HoldError, match=message):
        hold.header(change(HEADER), "fs")


def test_header_with_an_unknown_process_fails():
    with pytest.raises(hold.HoldError, match="unknown process 'typ'"):
        hold.header(HEADER, "typ")


def test_header_drops_the_corners_temperature_and_supply():
    text = hold.header(HEADER, "sf")
    assert ".temp" not in text and ".param vdd" not in text


FS = corners.Condition("fs", 3.0, -40)
SF = corners.Condition("sf", 3.6, 125)


def test_deck_sets_each_condition():
    bench = (ROOT / hold.BENCH).read_text()
    for condition in (FS, SF):
        text = hold.deck(HEADER, "/x/cells.spice", bench, condition)
        assert f".temp {condition.temp}\n" in text and f".param vdd={condition.vdd:g}\n" in text
        assert f"cornerMOShv.lib mos_{condition.process}\n" in text
        assert text.count(".end\n") == 1 and text.rstrip().endswith(".end")
        assert text.splitlines()[0].startswith("* hold of hvst_gm9_1")


def gm9_table(tmp_path, critical):
    rows = [sizing_table.Row(cell, polarity, condition, scale, critical.get((cell, polarity, condition), 1.0), 0.9)
            for cell, polarity, condition, scale in sizing_table.keys()]
    path = tmp_path / "sizing.csv"
    sizing_table.write_report(rows, path, "tests")
    return path


def test_conditions_are_those_that_set_k_in_the_table(tmp_path):
    path = gm9_table(tmp_path, {("hvst_gm9_1", "n", SF): 2.0, ("hvst_gm9_1", "p", FS): 1.5,
                                ("hvst_c2_1", "n", corners.SLOW): 3.0})
    assert hold.conditions(path) == [SF, FS]


def test_one_condition_that_sets_both_is_run_once(tmp_path):
    path = gm9_table(tmp_path, {("hvst_gm9_1", "n", FS): 2.0, ("hvst_gm9_1", "p", FS): 1.5})
    assert hold.conditions(path) == [FS]


def test_conditions_of_a_missing_table_fail(tmp_path):
    with pytest.raises(sizing_table.SizingError, match="cannot read sizing table"):
        hold.conditions(tmp_path / "none.csv")


def test_committed_table_gives_two_conditions():
    assert 1 <= len(hold.conditions()) <= 2


def test_bench_without_title_fails():
    with pytest.raises(ngspice.NgspiceError, match="title"):
        ngspice.body("V1 a 0 1\n.end\n", "bench")


@pytest.mark.parametrize("output, message", [
    ("gm9_hold_pct = 1.5\n", "found 1"),
    ("gm9_hold_pct = 1.5\ngm9_hold_pct = 2\ngm9_hold_pct = 3\n", "found 3"),
    ("gm9_hold_pct = 1.5\ngm9_hold_pct = nan%\n", "unreadable"),
    ("", "found 0"),
])
def test_missing_or_garbled_figures_fail(output, message):
    with pytest.raises((hold.HoldError, ngspice.NgspiceError), match=message):
        hold.figures(output, "fs_3p00V_m40C")


def test_figures_keep_both_polarities_in_order():
    assert hold.figures("gm9_hold_pct = 2.5\nother = 1\ngm9_hold_pct = 100\n", "x") == [2.5, 100.0]
    assert hold.figures("gm9_hold_pct = 100\ngm9_hold_pct = 2.5\n", "x") == [100.0, 2.5]


def test_command_without_signoff_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "hvst.hold"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_HEADER is not set" in result.stderr


def test_hold_agrees_with_the_same_bench_run_by_signoff(tmp_path):
    # a second simulation of one point: signoff's own deck of gm9_hold at the
    # slow corner, 125 C, against the deck hvst.hold composes for ss, 3.0 V, 125 C
    netlist = ROOT / "build/extracted/hvst_gm9_1.spice"
    assert netlist.is_file(), "build/extracted/hvst_gm9_1.spice is missing; run make extract"
    result = subprocess.run(["signoff", "sim", "signoff/hvst.toml", "hold", "--corner", "slow_3p00V_125C"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim exit {result.returncode}: {result.stderr[-400:]}"
    lines = [line for line in result.stdout.splitlines() if line.startswith("hold slow_3p00V_125C temp=125:")]
    assert len(lines) == 1, result.stdout[-400:]
    line = lines[0]
    low, high = (float(v) for v in re.search(r"gm9_hold_pct=([0-9.e+-]+)\.\.([0-9.e+-]+)", line).groups())

    bench = (ROOT / hold.BENCH).read_text()
    folder = tmp_path / "ss_3p00V_125C"
    ngspice.run_folder(folder)
    deck = folder / "hold.sp"
    deck.write_text(hold.deck(HEADER, netlist, bench, corners.SLOW))
    ours = sorted(hold.figures(ngspice.run(deck, folder), "ss"))
    assert ours[0] == pytest.approx(low, rel=0.05)
    assert ours[1] == pytest.approx(high, rel=0.05)


@pytest.mark.parametrize("content, message", [(None, "cannot read model header"),
                                              (b"\xff\xfe.lib x", "garbled model header")])
def test_command_with_missing_or_garbled_header_fails(tmp_path, content, message):
    header = tmp_path / "header.spice"
    if content is not None:
        header.write_bytes(content)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "hvst.hold"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1 and message in result.stderr
