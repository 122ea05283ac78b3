import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hvst import kit, platform

REPO = Path(__file__).resolve().parents[1]
TRACKS = REPO / "flow/platform/make_tracks.tcl"
PLAN = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL", "Metal4": "VERTICAL",
        "Metal5": "HORIZONTAL"}

FLOORPLAN = """\
read_lef {tech}
read_lef {cells}
read_verilog {netlist}
link_design empty
initialize_floorplan -die_area {{0 0 40.32 40.32}} -core_area {{10.08 10.08 30.24 30.24}} -site hvst_site
source {tracks}
write_def {out}
"""


def openroad():
    path = shutil.which("openroad")
    assert path, "openroad is not on PATH"
    return path


def run_tracks(folder, tech):
    (folder / "empty.v").write_text("module empty (a);\ninput a;\nendmodule\n")
    script = folder / "tracks.tcl"
    script.write_text(FLOORPLAN.format(tech=tech, cells=REPO / "lef/hvst.lef", netlist=folder / "empty.v",
                                       tracks=TRACKS, out=folder / "tracks.def"))
    result = subprocess.run([openroad(), "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result, folder / "tracks.def"


def def_tracks(path):
    found = {}
    for axis, origin, count, step, name in re.findall(
            r"^TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER (\S+) ;", path.read_text(), re.M):
        found[(name, axis)] = (int(origin), int(count), int(step))
    return found


def changed_lef(folder, change):
    path = folder / "tech.lef"
    path.write_text(change(platform.tech_lef().read_text()))
    return path


def layer_block(text, name):
    return re.search(rf"^LAYER {name}\n.*?^END {name}\n", text, re.M | re.S).group(0)


@pytest.fixture(scope="module")
def kit_tracks(tmp_path_factory):
    result, out = run_tracks(tmp_path_factory.mktemp("tracks"), platform.tech_lef())
    assert result.returncode == 0, result.stdout + result.stderr
    return def_tracks(out)


@pytest.mark.parametrize("name", PLAN)
def test_tracks_follow_the_technology_lef(name, kit_tracks):
    layer = platform.routing_layers(platform.tech_lef())[name]
    assert layer.direction == PLAN[name]
    axis = "X" if layer.direction == "VERTICAL" else "Y"
    origin, count, step = kit_tracks[(name, axis)]
    assert step == round(layer.pitch * 1000)
    assert origin % step == round(layer.offset * 1000) % step
    assert count > 1


def test_plan_pitches_are_the_kits():
    layers = platform.routing_layers(platform.tech_lef())
    assert [(layers[n].pitch, layers[n].offset) for n in PLAN] == [(0.42, 0), (0.48, 0), (0.42, 0), (0.48, 0),
                                                                   (0.42, 0)]


@pytest.mark.parametrize("name", PLAN)
def test_cross_tracks_take_the_neighbours_grid(name, kit_tracks):
    axis = "Y" if PLAN[name] == "VERTICAL" else "X"
    origin, _, step = kit_tracks[(name, axis)]
    assert step == (420 if axis == "Y" else 480)
    assert origin % step == 0


def test_only_the_plans_layers_get_tracks(kit_tracks):
    assert {name for name, _ in kit_tracks} == set(PLAN)


def test_a_changed_pitch_moves_the_tracks(tmp_path):
    def widen(text):
        block = layer_block(text, "Metal2")
        return text.replace(block, block.replace("PITCH\t\t0.48", "PITCH\t\t0.50").replace("OFFSET\t0.0", "OFFSET\t0.1"))

    path = changed_lef(tmp_path, widen)
    assert platform.routing_layers(path)["Metal2"].pitch == 0.50
    result, out = run_tracks(tmp_path, path)
    assert result.returncode == 0, result.stdout + result.stderr
    origin, _, step = def_tracks(out)[("Metal2", "X")]
    assert step == 500
    assert origin % step == 100


def test_lef_without_the_layer_fails(tmp_path):
    path = changed_lef(tmp_path, lambda text: re.sub(r"\bMetal4\b", "MetalFour", text))
    result, out = run_tracks(tmp_path, path)
    assert result.returncode != 0
    assert "the technology LEF has no layer Metal4" in result.stdout + result.stderr
    assert not out.exists()


def test_lef_with_a_turned_layer_fails(tmp_path):
    def turn(text):
        block = layer_block(text, "Metal3")
        return text.replace(block, block.replace("HORIZONTAL", "VERTICAL"))

    result, out = run_tracks(tmp_path, changed_lef(tmp_path, turn))
    assert result.returncode != 0
    assert "layer Metal3 runs VERTICAL in the technology LEF, not HORIZONTAL" in result.stdout + result.stderr


def test_missing_technology_lef_fails(tmp_path):
    result, out = run_tracks(tmp_path, tmp_path / "absent.lef")
    assert result.returncode != 0
    assert not out.exists()


def test_reader_refuses_a_layer_without_pitch(tmp_path):
    def drop(text):
        block = layer_block(text, "Metal2")
        return text.replace(block, block.replace("PITCH\t\t0.48 ;\n", ""))

    with pytest.raises(platform.PlatformError, match="routing layer Metal2 has no PITCH"):
        platform.routing_layers(changed_lef(tmp_path, drop))


def test_reader_refuses_a_garbled_pitch(tmp_path):
    def garble(text):
        block = layer_block(text, "Metal2")
        return text.replace(block, block.replace("PITCH\t\t0.48", "PITCH\t\tx0.48"))

    with pytest.raises(platform.PlatformError, match="Metal2: PITCH or OFFSET is not a number"):
        platform.routing_layers(changed_lef(tmp_path, garble))


def test_reader_refuses_a_missing_lef(tmp_path):
    with pytest.raises(platform.PlatformError, match="cannot read technology LEF"):
        platform.routing_layers(tmp_path / "absent.lef")


def test_tap_distance_is_the_nearer_latch_up_limit(rule_table):
    assert platform.tap_distance(kit.read_rules(rule_table())) == 20
    assert platform.tap_distance(kit.read_rules(rule_table({"LU.a": 18.0}))) == 18
    assert platform.tap_distance(kit.read_rules(rule_table({"LU.b": 18.0}))) == 18


def test_tap_distance_needs_both_rules(rule_table):
    with pytest.raises(kit.KitError, match="rule LU.b"):
        platform.tap_distance(kit.read_rules(rule_table(drop=["LU.b"])))


def test_klayout_technology_names_the_kits_layer_map():
    tech = db.Technology()
    tech.load(str(REPO / "flow/platform/hvst.lyt"))
    options = tech.load_layout_options
    named = options.lefdef_config.map_file
    assert named == '$(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map'
    assert (kit.root() / "libs.tech/klayout/tech/sg13g2.map").is_file()


def test_tap_distance_command_prints_the_rule(capsys):
    assert platform.main(["tap-distance"]) == 0
    assert capsys.readouterr().out == "20\n"


def test_layer_rc_is_orfs_file_by_reference():
    config = (REPO / "flow/platform/config.mk").read_text()
    named = re.search(r"^export LAYER_PARASITICS_FILE \?= (\S+)$", config, re.M).group(1)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    path = Path(named.replace("$(FLOW_HOME)", str(flow_home)))
    assert path.is_file()
    assert "set_layer_rc -layer Metal2" in path.read_text()
    assert (REPO / "flow/platform/setRC.tcl").read_text().splitlines()[-1] == "source $::env(LAYER_PARASITICS_FILE)"
