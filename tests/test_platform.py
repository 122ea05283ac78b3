import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hvst import cells, kit, platform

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


def test_layer_rc_is_orfs_file_by_reference():
    config = (REPO / "flow/platform/config.mk").read_text()
    named = re.search(r"^export LAYER_PARASITICS_FILE \?= (\S+)$", config, re.M).group(1)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    path = Path(named.replace("$(FLOW_HOME)", str(flow_home)))
    assert path.is_file()
    assert "set_layer_rc -layer Metal2" in path.read_text()
    assert (REPO / "flow/platform/setRC.tcl").read_text().splitlines()[-1] == "source $::env(LAYER_PARASITICS_FILE)"


# static cell lists and the flow's variables

CELLS_MK = REPO / "flow/platform/cells.mk"
CONFIG = REPO / "flow/platform/config.mk"
USERBLOCK = REPO / "tests/cases/userblock"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def test_cells_mk_is_the_generators():
    assert CELLS_MK.read_text() == platform.cells_mk(), "flow/platform/cells.mk is stale; run make platform"


def test_cells_mk_first_line_names_the_generator():
    assert CELLS_MK.read_text().splitlines()[0] == (
        "# generated by python -m hvst.platform from the cell table and the kit's rule table; do not edit")


def make_value(text, name):
    return re.search(rf"^{name} := (.*)$", text, re.M).group(1).split()


def test_cells_mk_holds_the_tables_lists():
    text = CELLS_MK.read_text()
    assert make_value(text, "HVST_CELLS") == list(cells.names())
    assert make_value(text, "HVST_CENTRAL") == list(cells.names("central"))
    assert make_value(text, "HVST_TAP_DISTANCE") == ["20"]


def test_changed_table_is_caught():
    table = cells.CELLS + (cells.Cell("hvst_c4_1", "central", 4, "2(N+2)", "muller", topology="C"),)
    text = platform.cells_mk(table)
    assert text != CELLS_MK.read_text()
    assert make_value(text, "HVST_CENTRAL")[-1] == "hvst_c4_1"
    fewer = platform.cells_mk(tuple(cell for cell in cells.CELLS if cell.name != "hvst_nand2_1"))
    assert "hvst_nand2_1" not in make_value(fewer, "HVST_CELLS")


def test_changed_rule_table_is_caught(rule_table):
    text = platform.cells_mk(rules=kit.read_rules(rule_table({"LU.b": 18.0})))
    assert make_value(text, "HVST_TAP_DISTANCE") == ["18"]


def test_unsound_table_is_refused():
    with pytest.raises(platform.PlatformError, match="hvst_inv_1 stands twice"):
        platform.cells_mk(cells.CELLS + (cells.find("hvst_inv_1"),))
    with pytest.raises(platform.PlatformError, match="no central cell"):
        platform.cells_mk(tuple(cell for cell in cells.CELLS if cell.role != "central"))


def test_cells_command_writes_the_committed_file(tmp_path):
    assert platform.main([str(tmp_path / "cells.mk")]) == 0
    assert (tmp_path / "cells.mk").read_text() == CELLS_MK.read_text()


@pytest.mark.parametrize("path", [CONFIG, CELLS_MK], ids=["config.mk", "cells.mk"])
def test_platform_runs_no_command_when_loaded(path):
    assert "$(shell" not in path.read_text()
    assert "PYTHON" not in path.read_text()


def fake_repository(tmp_path, cells_with_gds):
    root = tmp_path / "repo"
    (root / "build/gds").mkdir(parents=True)
    for name in cells_with_gds:
        (root / "build/gds" / f"{name}.gds").write_text("")
    return root


def orfs_values(tmp_path, names, **extra):
    """Variables as ORFS sees them for the user block's config, copied outside the repository, with no venv."""
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    shutil.copy(USERBLOCK / "config.mk", design / "config.mk")
    settings = [f"{key}={value}" for key, value in {"HVST_HOME": REPO, **extra}.items()]
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path), "PDK_ROOT": str(kit.root().parent)}
    done = subprocess.run(["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
                           f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={tmp_path / 'work'}", *settings,
                           *[f"print-{name}" for name in names]], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\w+): ?(.*)$", done.stdout, re.M))
    return done, values


FLOW_VALUES = ("DONT_USE_CELLS", "GDS_FILES", "RCX_RULES", "CDL_FILE", "KLAYOUT_DRC_FILE", "SKIP_REPAIR_TIE_FANOUT",
               "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "HVST_TAP_DISTANCE", "HVST_CENTRAL", "SC_LEF")


@pytest.fixture(scope="module")
def flow_values(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("orfs")
    root = fake_repository(tmp_path, cells.names())
    done, values = orfs_values(tmp_path, FLOW_VALUES, HVST_ROOT=root)
    assert done.returncode == 0, done.stdout + done.stderr
    return root, values


def test_flow_reads_the_static_lists(flow_values):
    root, values = flow_values
    assert values["DONT_USE_CELLS"].split() == list(cells.names("central"))
    assert values["HVST_CENTRAL"].split() == list(cells.names("central"))
    assert values["HVST_TAP_DISTANCE"] == "20"


def test_gds_files_are_the_repositorys_build(flow_values):
    root, values = flow_values
    assert values["GDS_FILES"].split() == [str(root / "build/gds" / f"{name}.gds") for name in cells.names()]
    assert values["SC_LEF"] == str(root / "lef/hvst.lef")


def test_missing_gds_stops_the_flow_with_its_name(tmp_path):
    root = fake_repository(tmp_path, [name for name in cells.names() if name != "hvst_gm9_1"])
    done, _ = orfs_values(tmp_path, ["DONT_USE_CELLS"], HVST_ROOT=root)
    assert done.returncode != 0
    assert f"no {root}/build/gds/hvst_gm9_1.gds; run make gds in {root} first" in done.stderr


def test_rcx_rules_are_orfs_file_for_the_kits_stack(flow_values):
    _, values = flow_values
    path = Path(values["RCX_RULES"])
    assert path.resolve().is_relative_to(FLOW_HOME.resolve() / "platforms/ihp-sg13g2")
    assert not path.resolve().is_relative_to(REPO)
    count = int(re.search(r"^LayerCount (\d+)$", path.read_text(), re.M).group(1))
    assert count == len(platform.routing_layers(platform.tech_lef()))


def test_cdl_is_the_platforms_own(flow_values):
    _, values = flow_values
    assert values["CDL_FILE"] == str(REPO / "flow/platform/hvst.cdl")


def test_drc_file_maps_orfs_names_onto_the_kits_deck(flow_values):
    _, values = flow_values
    path = Path(values["KLAYOUT_DRC_FILE"])
    assert path == REPO / "flow/platform/drc.drc"
    text = path.read_text()
    assert "$input = $in_gds" in text and "$report = $report_file" in text
    included = re.search(r'^# %include \$\(env\("PDK_ROOT"\)\)/(\S+)$', text, re.M).group(1)
    deck = kit.root().parent / included
    assert deck.is_file() and deck.is_relative_to(kit.root() / "libs.tech/klayout")
    assert "source($input" in deck.read_text() and "$report" in deck.read_text()


def test_tie_fanout_is_settled_in_the_platform(flow_values):
    _, values = flow_values
    assert values["SKIP_REPAIR_TIE_FANOUT"] == "1"
    assert values["TIEHI_CELL_AND_PORT"].split()[0] == values["TIELO_CELL_AND_PORT"].split()[0] == "hvst_tie_1"
    assert "SKIP_REPAIR_TIE_FANOUT" not in (REPO / "flow/rings/config.mk").read_text()


def test_rcx_rules_by_reference_in_the_config():
    named = re.search(r"^export RCX_RULES \?= (\S+)$", CONFIG.read_text(), re.M).group(1)
    assert named == "$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules"
    assert not list((REPO / "flow").rglob("*.rules"))


@pytest.mark.parametrize("config", ["flow/rings/config.mk", "tests/cases/userblock/config.mk"])
def test_core_edges_lie_on_the_tracks(config):
    """x on the 0.48 um grid of the sites and Metal2, y on the 0.42 um grid of Metal1 and Metal3, whole rows."""
    text = (REPO / config).read_text()
    for name in ("DIE_AREA", "CORE_AREA"):
        values = [float(v) for v in re.search(rf"^export {name} = (.*)$", text, re.M).group(1).split()]
        for value, pitch in zip(values, (0.48, 0.42, 0.48, 0.42)):
            assert round(value / pitch, 6).is_integer(), (name, value, pitch)
    x0, y0, x1, y1 = (float(v) for v in re.search(r"^export CORE_AREA = (.*)$", text, re.M).group(1).split())
    assert round((y1 - y0) / 6.72, 6).is_integer()


def test_synthesis_load_is_two_inverter_inputs(tmp_path):
    done, values = orfs_values(tmp_path, ["ABC_LOAD_IN_FF"], HVST_ROOT=fake_repository(tmp_path, cells.names()))
    assert done.returncode == 0, done.stderr
    text = (REPO / "lib/hvst_typ_3p30V_25C.lib").read_text()
    block = text[text.index("cell (hvst_inv_1)"):]
    pin = float(re.search(r"pin \(A\) \{.*?\bcapacitance : (\S+);", block, re.S).group(1))
    assert float(values["ABC_LOAD_IN_FF"]) == pytest.approx(2 * pin * 1e3, rel=0.01)


RTL = """module rtlblock (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire w;
  assign w = (a & ~b) | c;
  hvst_c2_1 u_c2 (.I1(w), .I2(b), .Y(y));
  assign z = ~(a ^ c);
endmodule
"""


def test_rtl_synthesis_maps_to_row_cells_and_keeps_a_central_instance(tmp_path):
    root = fake_repository(tmp_path, cells.names())
    for folder in ("lef", "lib"):
        (root / folder).symlink_to(REPO / folder)
    design = tmp_path / "rtl"
    design.mkdir()
    (design / "rtl.v").write_text(RTL)
    (design / "config.mk").write_text(
        "export DESIGN_NAME = rtlblock\nexport PLATFORM = hvst\n"
        f"export PLATFORM_DIR = {REPO / 'flow/platform'}\nexport HVST_ROOT = {root}\n"
        f"export VERILOG_FILES = {design / 'rtl.v'}\nexport SDC_FILE = {USERBLOCK / 'userblock.sdc'}\n"
        "export DIE_AREA = 0 0 53.76 53.76\nexport CORE_AREA = 13.44 13.44 40.32 40.32\n")
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path), "PDK_ROOT": str(kit.root().parent)}
    done = subprocess.run(["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
                           f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={tmp_path / 'work'}", "NUM_CORES=1",
                           "synth"], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    netlist = (tmp_path / "work/results/hvst/rtlblock/base/1_2_yosys.v").read_text()
    used = set(re.findall(r"^\s*(\w+) \S+ \($", netlist, re.M))
    assert "hvst_c2_1" in used
    assert used <= {"hvst_c2_1", "hvst_inv_1", "hvst_buf_1", "hvst_nand2_1", "hvst_tie_1"}
    assert re.search(r"^\s*hvst_c2_1 u_c2 \(", netlist, re.M)
