import re
import shutil
from pathlib import Path

import pytest

from hvst import rings

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
PLAN = {"C": (9, 84), "G": (9, 132), "GM": (3, 56)}


@pytest.fixture(scope="module")
def block():
    return rings.block(CELLS)


def drivers(found):
    table = {net: "input" for net in found.inputs}
    for instance in found.instances:
        outputs = rings.pins(instance.cell, CELLS)[1]
        for pin in outputs:
            table[instance.pins[pin]] = instance.name
    return table


def test_three_rings_of_ten_segments(block):
    assert [r.topology for r in block.rings] == ["C", "G", "GM"]
    assert all(len(r.segments) == 10 for r in block.rings)


@pytest.mark.parametrize("index", range(3))
def test_ring_segment_takes_16_signals_all_from_the_previous_output(index, block):
    found = block.rings[index]
    driven = drivers(block)
    previous = found.nand.pins["Y"]
    for part in found.segments:
        assert len(part.signals) == 16
        assert set(part.signals) == {previous}
        leaves = [net for i in part.instances for pin, net in i.pins.items() if net == previous]
        assert len(leaves) >= 16
        previous = part.output
    assert driven[found.nand.pins["Y"]] == found.nand.name
    assert found.nand.pins["B"] == previous


@pytest.mark.parametrize("index", range(3))
def test_ring_has_its_own_enable_and_one_inversion(index, block):
    found = block.rings[index]
    assert found.nand.pins["A"] == found.enable
    assert found.enable in block.inputs
    loop = [i.cell for part in found.segments for i in part.instances] + [found.nand.cell]
    assert [cell for cell in loop if cell in ("hvst_nand2_1", "hvst_inv_1")] == ["hvst_nand2_1"]
    assert len({r.enable for r in block.rings}) == 3


@pytest.mark.parametrize("index", range(3))
def test_open_segment_has_16_separate_input_pins(index, block):
    spread, load = block.open_segments[index]
    assert len(spread.signals) == 16
    assert len(set(spread.signals)) == 16
    assert set(spread.signals) <= set(block.inputs)
    assert load.signals == [spread.output] * 16


@pytest.mark.parametrize("topology", PLAN)
def test_segment_cells_and_transistors_follow_the_plan(topology, block):
    found = next(r for r in block.rings if r.topology == topology)
    spread, load = next(pair for pair in block.open_segments if pair[0].topology == topology)
    for part in found.segments + [spread, load]:
        assert (len(part.instances), rings.segment_transistors(part, CELLS)) == PLAN[topology]


def test_gm_in_shares_the_net_of_its_own_i8(block):
    spread, _ = block.open_segments[2]
    gm = [i for i in spread.instances if i.cell == "hvst_gm9_1"]
    assert [(i.pins["I8"], i.pins["I9"]) for i in gm] == [("gm_open_i8", "gm_open_i8"), ("gm_open_i16", "gm_open_i16")]
    taken = [i.pins[f"I{k}"] for i in gm for k in range(1, 9)]
    assert taken == spread.signals


def test_ring_and_open_outputs_reach_pins_through_the_row_cells(block):
    cells = {i.name: i for i in block.instances}
    for name in ("c", "g", "gm"):
        assert cells[f"{name}_inv"].pins["A"] == cells[f"{name}_nand"].pins["B"]
        assert cells[f"{name}_buf"].pins == {"A": cells[f"{name}_inv"].pins["Y"], "X": f"{name}_out"}
        assert cells[f"{name}_load_buf"].pins == {"A": f"{name}_load_y", "X": f"{name}_open_out"}
    assert cells["tie"].pins == {"HI": "hi", "LO": "lo"}


def test_block_uses_every_row_cell(block):
    used = {i.cell for i in block.instances}
    assert set(rings.ROW_PINS) <= used


def test_every_instance_but_the_tie_carries_a_topology_prefix(block):
    strays = [i.name for i in block.instances if not rings.ring_net(i.name)]
    assert strays == ["tie"]


def test_segment_of_15_inputs_fails():
    with pytest.raises(rings.RingError, match="segment c_x combines 15 signals, not 16"):
        rings.segment("c_x", "C", ["a"] * 15, "y", CELLS)


def test_segment_of_17_inputs_fails():
    with pytest.raises(rings.RingError, match="combines 17 signals, not 16"):
        rings.segment("g_x", "G", [f"i{k}" for k in range(17)], "y", CELLS)


def test_unknown_topology_fails():
    with pytest.raises(rings.RingError, match="topology 'H'"):
        rings.segment("h_x", "H", ["a"] * 16, "y", CELLS)


def test_ring_without_its_enable_fails():
    with pytest.raises(rings.RingError, match="ring GM has no enable"):
        rings.ring("GM", "", CELLS)


def test_ring_whose_nand_misses_the_enable_fails(block):
    found = rings.ring("C", "c_en", CELLS)
    found.nand.pins["A"] = found.segments[3].output
    with pytest.raises(rings.RingError, match="pin A is not on the enable c_en"):
        rings.check_ring(found, block.inputs)


def test_ring_with_an_enable_that_is_no_pin_fails():
    found = rings.ring("C", "c_en", CELLS)
    with pytest.raises(rings.RingError, match="enable c_en is not a block input"):
        rings.check_ring(found, ["g_en"])


def test_ring_with_a_segment_fed_from_elsewhere_fails(block):
    found = rings.ring("G", "g_en", CELLS)
    found.segments[4].signals[7] = "g_open_i1"
    with pytest.raises(rings.RingError, match="segment g_s4 takes g_open_i1"):
        rings.check_ring(found, block.inputs)


def test_rings_sharing_an_enable_fail():
    found = rings.block(CELLS)
    second = found.rings[1]
    second.enable = second.nand.pins["A"] = "c_en"
    for instance in found.instances:
        if instance.name == second.nand.name:
            instance.pins["A"] = "c_en"
    found.inputs.remove("g_en")
    with pytest.raises(rings.RingError, match="enable c_en is shared by 2 rings"):
        rings.check(found, CELLS)


def test_open_pin_fails():
    found = rings.block(CELLS)
    del found.instances[0].pins["I2"]
    with pytest.raises(rings.RingError, match=r"c_s0_u1 \(hvst_c3_1\) leaves I2 open"):
        rings.check(found, CELLS)


def test_row_cell_schematic_that_disagrees_fails(tmp_path):
    for path in CELLS.glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "hvst_inv_1.spice").write_text(".subckt hvst_inv_1 A Z VDD VSS\n.ends\n")
    with pytest.raises(rings.RingError, match="the pins of hvst_inv_1"):
        rings.block(tmp_path)


def test_missing_central_schematic_fails(tmp_path):
    for path in CELLS.glob("*.spice"):
        if path.stem != "hvst_g3_1":
            shutil.copy(path, tmp_path)
    with pytest.raises(rings.RingError, match="hvst_g3_1.spice"):
        rings.block(tmp_path)


def test_committed_netlist_is_the_generators(block, monkeypatch):
    monkeypatch.chdir(REPO)
    assert (REPO / rings.OUTPUT).read_text() == rings.verilog(rings.block())


def test_netlist_first_line_names_the_generator():
    first = (REPO / rings.OUTPUT).read_text().splitlines()[0]
    assert first.startswith("// generated by python -m hvst.rings")


def test_dont_touch_script_names_the_topology_prefixes():
    text = (REPO / "flow/rings/dont_touch.tcl").read_text()
    listed = re.search(r"foreach prefix \{([^}]*)\}", text).group(1).split()
    assert listed == [rings.prefix(t) for t in rings.TREES]


WRITTEN = """\
// made up
module rings (c_en, c_out);
  input c_en;
  output c_out;
  wire c_s0;
  wire c_start;

  hvst_nand2_1 c_nand (.A(c_en), .B(c_s0), .Y(c_start));
  hvst_c2_1 c_s0_u1 (.I1(c_start), .I2(c_start), .Y(c_s0));
  hvst_buf_1 c_buf (.A(c_s0), .X(c_out));
  hvst_tie_1 tie (.HI(hi), .LO(lo));
endmodule
"""


def final(text, tmp_path):
    (tmp_path / "written.v").write_text(WRITTEN)
    (tmp_path / "final.v").write_text(text)
    return rings.inserted(tmp_path / "written.v", tmp_path / "final.v")


def test_unchanged_final_netlist_passes(tmp_path):
    routed = WRITTEN.replace("hvst_c2_1 c_s0_u1 (.I1(c_start), .I2(c_start), .Y(c_s0));",
                             "hvst_c2_1 c_s0_u1 (.I1(c_start),\n    .I2(c_start),\n    .Y(c_s0));\n"
                             "  hvst_tap_1 TAP_TAPCELL_ROW_0_1 ();\n  hvst_fill_1 FILLER_0_0 ();")
    assert final(routed, tmp_path) == []


def test_tie_net_may_change(tmp_path):
    assert final(WRITTEN.replace(".HI(hi)", ".HI(net7)"), tmp_path) == []


def test_buffer_on_a_ring_net_fails(tmp_path):
    routed = WRITTEN.replace(".I2(c_start)", ".I2(net1)").replace(
        "endmodule", "  hvst_buf_1 rebuffer1 (.A(c_start), .X(net1));\nendmodule")
    assert final(routed, tmp_path) == ["ring net c_start gained rebuffer1/A", "ring net c_start lost c_s0_u1/I2"]


def test_resized_ring_instance_fails(tmp_path):
    routed = WRITTEN.replace("hvst_c2_1 c_s0_u1", "hvst_g2_1 c_s0_u1")
    assert final(routed, tmp_path) == ["instance c_s0_u1 is hvst_g2_1, written as hvst_c2_1"]


def test_removed_ring_instance_fails(tmp_path):
    routed = WRITTEN.replace("  hvst_buf_1 c_buf (.A(c_s0), .X(c_out));\n", "")
    assert final(routed, tmp_path) == ["instance c_buf (hvst_buf_1) is gone", "ring net c_out lost c_buf/X",
                                       "ring net c_s0 lost c_buf/A"]


def test_missing_final_netlist_fails(tmp_path):
    (tmp_path / "written.v").write_text(WRITTEN)
    with pytest.raises(rings.RingError, match="cannot read the netlist"):
        rings.inserted(tmp_path / "written.v", tmp_path / "absent.v")


def test_garbled_final_netlist_fails(tmp_path):
    with pytest.raises(rings.RingError, match="cannot read the statement"):
        final(WRITTEN.replace("hvst_buf_1 c_buf (.A(c_s0), .X(c_out))", "hvst_buf_1 c_buf .A(c_s0"), tmp_path)


def test_final_netlist_without_module_fails(tmp_path):
    with pytest.raises(rings.RingError, match="no module"):
        final("hvst_buf_1 x (.A(a), .X(b));\n", tmp_path)


def test_check_command_fails_on_an_inserted_cell(tmp_path, capsys):
    (tmp_path / "written.v").write_text(WRITTEN)
    (tmp_path / "final.v").write_text(WRITTEN.replace(".B(c_s0)", ".B(net3)"))
    assert rings.main(["check", str(tmp_path / "final.v"), "--written", str(tmp_path / "written.v")]) == 1
    assert "ring net c_s0 lost c_nand/B" in capsys.readouterr().err


def test_check_command_passes_an_unchanged_netlist(tmp_path):
    (tmp_path / "written.v").write_text(WRITTEN)
    assert rings.main(["check", str(tmp_path / "written.v"), "--written", str(tmp_path / "written.v")]) == 0
