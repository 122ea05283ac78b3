import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hvst import antennas, kit

CASES = Path(__file__).parent / "cases/antenna"
DECK = "libs.tech/klayout/tech/drc/run_drc.py"

# the gate of the plate structure: GatPoly 0.5 um wide across Activ 1 um high
GATE_AREA = 0.5
PLATE_WIDTH = 10.0


def poly_plate(path, ratio):
    """One gate whose GatPoly over field oxide has the given ratio to the gate's area (Ant.a)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")

    def box(name, x1, y1, x2, y2):
        top.shapes(layout.layer(*kit.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    box("Activ", 0, 0, 2.0, 1.0)
    # the strip stops at the Activ's lower edge, so the GatPoly over field is
    # one shape and the deck marks one error
    box("GatPoly", 0.75, 0, 1.25, 1.5)
    field = ratio * GATE_AREA - 0.5 * 0.5
    box("GatPoly", -4.0, 1.5, -4.0 + PLATE_WIDTH, 1.5 + field / PLATE_WIDTH)
    layout.write(str(path))
    return path


def run_deck(folder, ratio):
    gds = poly_plate(folder / "plate.gds", ratio)
    result = subprocess.run([sys.executable, str(kit.root() / DECK), f"--path={gds}", "--topcell=plate",
                             "--antenna_only", f"--run_dir={folder / 'run'}"],
                            capture_output=True, text=True, timeout=300)
    return result, folder / "run/plate_plate_antenna.lyrdb"


def errors(result):
    return {rule: count for rule, count in result.errors.items() if count}


def test_plate_structure_has_the_ratio_asked(tmp_path):
    layout = db.Layout()
    layout.read(str(poly_plate(tmp_path / "plate.gds", 201)))
    region = {name: db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
              for name in ("Activ", "GatPoly")}
    gate = (region["GatPoly"] & region["Activ"]).area() * layout.dbu ** 2
    field = (region["GatPoly"] - region["Activ"]).area() * layout.dbu ** 2
    assert gate == pytest.approx(GATE_AREA)
    assert field / gate == pytest.approx(201)


@pytest.mark.parametrize("ratio, found", [(201, {"Ant.a": 1}), (199, {})])
def test_kit_deck_on_either_side_of_the_limit(tmp_path, ratio, found):
    result, report = run_deck(tmp_path, ratio)
    assert report.is_file(), result.stdout + result.stderr
    assert errors(antennas.klayout(report)) == found


def test_committed_past_limit_case_is_the_decks_report(tmp_path):
    _, report = run_deck(tmp_path, 201)
    assert errors(antennas.klayout(report)) == errors(antennas.klayout(CASES / "past_limit.lyrdb"))


def test_clean_report_passes(capsys):
    result = antennas.klayout(CASES / "clean.lyrdb")
    assert result.total == 0
    assert result.checked == 31
    assert antennas.main(["klayout", str(CASES / "clean.lyrdb")]) == 0
    assert "0 error(s) in 31 rules" in capsys.readouterr().out


def test_one_error_just_past_the_limit_fails(capsys):
    assert errors(antennas.klayout(CASES / "past_limit.lyrdb")) == {"Ant.a": 1}
    assert antennas.main(["klayout", str(CASES / "past_limit.lyrdb")]) == 1
    assert "1 error(s) of Ant.a" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert antennas.main(["klayout", str(tmp_path / "absent.lyrdb")]) == 1
    assert "cannot read antenna report database" in capsys.readouterr().err


def test_truncated_report_fails(tmp_path):
    path = tmp_path / "truncated.lyrdb"
    text = (CASES / "past_limit.lyrdb").read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(antennas.AntennaError, match="garbled antenna report database"):
        antennas.klayout(path)


def test_report_of_another_deck_fails(tmp_path):
    path = tmp_path / "main.lyrdb"
    path.write_text((CASES / "clean.lyrdb").read_text().replace("<name>Ant.", "<name>M1."))
    with pytest.raises(antennas.AntennaError, match=r"no antenna rule \(Ant\.\*\)"):
        antennas.klayout(path)


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "no_items.lyrdb"
    path.write_text((CASES / "clean.lyrdb").read_text().replace("<items>", "<things>").replace("</items>",
                                                                                              "</things>"))
    with pytest.raises(antennas.AntennaError, match="no categories or no items"):
        antennas.klayout(path)


def test_item_of_an_unlisted_rule_still_counts(tmp_path):
    path = tmp_path / "unlisted.lyrdb"
    text = (CASES / "past_limit.lyrdb").read_text()
    path.write_text(text.replace("<category>'Ant.a'</category>", "<category>'Ant.z'</category>"))
    assert errors(antennas.klayout(path)) == {"Ant.z": 1}


def openroad_case(folder, report=None, log=None):
    report_path, log_path = folder / "antennas.rpt", folder / "antennas.log"
    report_path.write_text(report if report is not None else (CASES / "openroad_clean.rpt").read_text())
    log_path.write_text(log if log is not None else (CASES / "openroad_clean_log.txt").read_text())
    return log_path, report_path


def past_limit(text, value="200.01", marker=" (VIOLATED)"):
    line = "      Cumulative area ratio:    3.28\n      Required ratio:  200.00 (Cumulative area) \n"
    assert line in text
    return text.replace(line, f"      Cumulative area ratio:  {value}\n"
                              f"      Required ratio:  200.00 (Cumulative area){marker}\n")


def test_openroad_clean_report_passes(tmp_path, capsys):
    log, report = openroad_case(tmp_path)
    result, violated = antennas.openroad(log, report)
    assert violated == []
    assert result.total == 0
    assert result.checked == 20
    assert (result.worst.net, result.worst.layer, result.worst.value) == ("c_en", "Metal3", 3.28)
    assert antennas.main(["openroad", str(log), str(report)]) == 0
    assert "0 net and 0 pin violation(s)" in capsys.readouterr().out


def test_openroad_ratio_just_past_the_limit_fails(tmp_path, capsys):
    text = past_limit((CASES / "openroad_clean.rpt").read_text())
    log, report = openroad_case(tmp_path, text, (CASES / "openroad_violation_log.txt").read_text())
    result, violated = antennas.openroad(log, report)
    assert [(r.net, r.pin, r.layer, r.value) for r in violated] == [("c_en", "c_nand/A", "Metal3", 200.01)]
    assert result.errors == {"nets": 1, "pins": 1, "ratios": 1}
    assert antennas.main(["openroad", str(log), str(report)]) == 1
    assert "c_en at c_nand/A on Metal3: Cumulative area ratio 200.01 against 200" in capsys.readouterr().err


def test_openroad_ratio_at_the_limit_passes(tmp_path):
    log, report = openroad_case(tmp_path, past_limit((CASES / "openroad_clean.rpt").read_text(), "200.00", ""))
    result, violated = antennas.openroad(log, report)
    assert violated == []
    assert result.total == 0


def test_ratio_past_the_limit_fails_even_if_the_counts_are_zero(tmp_path):
    log, report = openroad_case(tmp_path, past_limit((CASES / "openroad_clean.rpt").read_text(), marker=""))
    result, violated = antennas.openroad(log, report)
    assert result.errors == {"nets": 0, "pins": 0, "ratios": 1}
    assert antennas.main(["openroad", str(log), str(report)]) == 1


def test_marked_ratio_fails_even_under_the_limit(tmp_path):
    log, report = openroad_case(tmp_path, past_limit((CASES / "openroad_clean.rpt").read_text(), "199.00"))
    _, violated = antennas.openroad(log, report)
    assert [r.value for r in violated] == [199.0]


def test_count_of_violations_in_the_log_fails(tmp_path):
    log, report = openroad_case(tmp_path, log=(CASES / "openroad_violation_log.txt").read_text())
    result, violated = antennas.openroad(log, report)
    assert violated == []
    assert result.total == 2


def test_worst_ratio_is_the_nearest_its_limit_in_either_order():
    def ratio(net, value, required):
        return antennas.Ratio(net, "u/A", "Metal2", "Cumulative area", value, required, False)

    near, far = ratio("near", 150, 200), ratio("far", 10, 20)
    unlimited = ratio("free", 500, 0)
    assert antennas.worst([near, far, unlimited]).net == "near"
    assert antennas.worst([unlimited, far, near]).net == "near"
    assert antennas.worst([unlimited]) is None


@pytest.mark.parametrize("which", ["log", "report"])
def test_openroad_missing_file_fails(tmp_path, which, capsys):
    log, report = openroad_case(tmp_path)
    (log if which == "log" else report).unlink()
    assert antennas.main(["openroad", str(log), str(report)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_openroad_empty_report_fails(tmp_path):
    log, report = openroad_case(tmp_path, report="")
    with pytest.raises(antennas.AntennaError, match="lists no ratio"):
        antennas.openroad(log, report)


@pytest.mark.parametrize("log, message", [
    ("[INFO ANT-0001] Found 0 pin violations.\n", "no count of net violations"),
    ("[INFO ANT-0002] Found 0 net violations.\n", "no count of pin violations"),
    ("[INFO ANT-0002] Found x net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
     "garbled count of net violations"),
    ((CASES / "openroad_clean_log.txt").read_text() * 2, "reported net violations twice"),
])
def test_openroad_log_without_one_clear_count_fails(tmp_path, log, message):
    log_path, report = openroad_case(tmp_path, log=log)
    with pytest.raises(antennas.AntennaError, match=message):
        antennas.openroad(log_path, report)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("Partial area ratio:    0.27", "Partial area ratio:    0.2x", 1), "garbled ratio '0.2x'"),
    (lambda t: t.replace("      Required ratio:    0.00 (Gate area) \n", "", 1), "without its required ratio"),
    (lambda t: t.replace("      Partial area ratio:    0.27\n", "", 1), "required ratio without its ratio"),
    (lambda t: t.replace("    Layer: Metal2\n", "    Layer Metal2\n", 1), "cannot read 'Layer Metal2'"),
    (lambda t: t.replace("Net: c_en\n  Pin:   c_nand/A (hvst_nand2_1)\n    Layer: Metal2\n", "", 1),
     "outside a net, pin and layer"),
    (lambda t: t.rstrip("\n").rsplit("\n", 1)[0] + "\n", "ends inside a ratio"),
])
def test_openroad_garbled_report_fails(tmp_path, change, message):
    log, report = openroad_case(tmp_path, change((CASES / "openroad_clean.rpt").read_text()))
    with pytest.raises(antennas.AntennaError, match=message):
        antennas.openroad(log, report)
