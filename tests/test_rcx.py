import shutil

import pytest

from hvst import rcx

# block_spef.txt, a SPEF, gives every judged net 5 fF from OpenRCX; block.spice gives each
# its routing part plus the 0.75 fF that X of hvst_buf_1 holds alone


@pytest.fixture
def rcx_cases(cases):
    return cases / "rcx"


@pytest.fixture
def both(rcx_cases):
    return rcx.read_spef(rcx_cases / "block_spef.txt"), rcx.capacitance(rcx_cases / "block.spice", "Magic netlist")[1]


def judged(rcx_cases, both, net):
    return rcx.compare(net, *both, rcx_cases / "cells")


@pytest.mark.parametrize("net, routing", [("inside_high", 5.99), ("inside_low", 4.01)])
def test_just_inside_the_tolerance_passes(net, routing, rcx_cases, both):
    found = judged(rcx_cases, both, net)
    assert found.rcx == pytest.approx(5.0)
    assert found.cells == pytest.approx(0.75)
    assert found.routing == pytest.approx(routing)
    assert found.within()


@pytest.mark.parametrize("net, routing", [("past_high", 6.01), ("past_low", 3.99)])
def test_just_past_the_tolerance_fails(net, routing, rcx_cases, both):
    found = judged(rcx_cases, both, net)
    assert found.routing == pytest.approx(routing)
    assert not found.within()


def test_a_factor_of_two_either_way_fails(rcx_cases, both):
    found = judged(rcx_cases, both, "inside_high")
    for scale in (2.0, 0.5):
        assert not rcx.Comparison(found.net, found.rcx * scale, found.magic, found.cells, found.pins).within()


def test_tolerance_is_a_fifth():
    assert rcx.TOLERANCE == 0.20


def test_spef_reads_units_names_ports_and_cells(rcx_cases):
    nets = rcx.read_spef(rcx_cases / "block_spef.txt")
    assert nets["past_high"].total == pytest.approx(5.0)
    assert nets["past_high"].ports == ("past_high",)
    assert nets["past_high"].pins == (("hvst_buf_1", "X"),)
    assert nets["spef_only"].pins == (("hvst_buf_1", "X"), ("hvst_buf_1", "A"))


def test_spef_in_femtofarad_reads_the_same(tmp_path, rcx_cases):
    path = tmp_path / "ff.spef"
    text = (rcx_cases / "block_spef.txt").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    path.write_text(text.replace("*D_NET *1 0.005", "*D_NET *1 5"))
    assert rcx.read_spef(path)["inside_high"].total == pytest.approx(5.0)


def test_magic_counts_coupling_on_both_nets(rcx_cases):
    _, totals = rcx.capacitance(rcx_cases / "cells/hvst_buf_1.spice", "extraction")
    assert totals["X"] == pytest.approx(0.75)
    assert totals["a_n"] == pytest.approx(0.1)


def test_shared_nets_stand_longest_first(rcx_cases, both):
    # spef_only has the most capacitance but no net of that name in Magic's netlist
    assert rcx.shared(*both) == ["inside_high", "inside_low", "past_high", "past_low"]


def test_net_missing_from_the_spef_fails(rcx_cases, both):
    with pytest.raises(rcx.RcxError, match="net magic_only is not in the SPEF"):
        judged(rcx_cases, both, "magic_only")


def test_net_missing_from_magic_fails(rcx_cases, both):
    with pytest.raises(rcx.RcxError, match="net spef_only is not in Magic's netlist"):
        judged(rcx_cases, both, "spef_only")


def test_missing_cell_extraction_fails(tmp_path, rcx_cases, both):
    with pytest.raises(rcx.RcxError, match="cannot read extraction of hvst_buf_1"):
        rcx.compare("inside_high", *both, tmp_path)


def test_garbled_spef_fails(rcx_cases):
    with pytest.raises(rcx.RcxError, match="garbled net"):
        rcx.read_spef(rcx_cases / "garbled_spef.txt")


def test_spef_without_unit_fails(tmp_path, rcx_cases):
    path = tmp_path / "nounit.spef"
    path.write_text((rcx_cases / "block_spef.txt").read_text().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(rcx.RcxError, match="no \\*C_UNIT"):
        rcx.read_spef(path)


def test_magic_netlist_as_spef_fails(rcx_cases):
    with pytest.raises(rcx.RcxError, match="not a SPEF"):
        rcx.read_spef(rcx_cases / "block.spice")


def test_garbled_magic_netlist_fails(rcx_cases):
    with pytest.raises(rcx.RcxError, match="garbled Magic netlist.*has no .ends"):
        rcx.capacitance(rcx_cases / "garbled.spice", "Magic netlist")


def test_missing_spef_fails(tmp_path):
    with pytest.raises(rcx.RcxError, match="cannot read SPEF"):
        rcx.read_spef(tmp_path / "absent.spef")


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}   a reason\n" for row in rows))
    return path


def command(rcx_cases, rows, magic=None):
    return rcx.main(["--spef", str(rcx_cases / "block_spef.txt"), "--magic", str(magic or rcx_cases / "block.spice"),
                     "--extracted", str(rcx_cases / "cells"), "--pending", str(rows)])


def block(tmp_path, routing):
    """Magic's netlist of the four judged nets, each its routing part in fF and the 0.75 fF of X of hvst_buf_1."""
    path = tmp_path / "block.spice"
    lines = [f"C{k} {net} VSS {value + 0.75:.4f}f" for k, (net, value) in enumerate(routing.items())]
    path.write_text(".subckt block inside_high past_high inside_low past_low VDD VSS\n" + "\n".join(lines)
                    + "\n.ends\n")
    return path


NETS = ("inside_high", "past_high", "inside_low", "past_low")


def test_nets_outside_fail_unless_listed(tmp_path, rcx_cases, capsys):
    assert command(rcx_cases, pending(tmp_path)) == 1
    printed = capsys.readouterr()
    assert "error: past_high:" in printed.err and "error: past_low:" in printed.err
    assert "inside_high" not in printed.err and "inside_low" not in printed.err
    assert command(rcx_cases, pending(tmp_path, f"{rcx.NET_KEY}:past_high")) == 1
    printed = capsys.readouterr()
    assert "open: past_high:" in printed.out and "error: past_low:" in printed.err


def test_nets_listed_stand_open(tmp_path, rcx_cases, capsys):
    assert command(rcx_cases, pending(tmp_path, f"{rcx.NET_KEY}:past_high", f"{rcx.NET_KEY}:past_low")) == 0
    printed = capsys.readouterr().out
    assert f"listed as {rcx.NET_KEY}:past_low" in printed
    assert "the longest shared route, inside_high: OpenRCX 5.000 fF" in printed
    assert "the median ratio 1.000 is within 1 +- 0.2" in printed


@pytest.mark.parametrize("ratio, holds", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_median_just_inside_passes_and_just_past_fails_even_when_listed(tmp_path, rcx_cases, capsys, ratio, holds):
    rows = pending(tmp_path, f"{rcx.NET_KEY}:*")
    assert command(rcx_cases, rows, block(tmp_path, {net: 5.0 * ratio for net in NETS})) == (0 if holds else 1)
    assert ("error: the median ratio" in capsys.readouterr().err) is not holds


@pytest.mark.parametrize("order", [(0.5, 1.0, 1.1, 3.0), (3.0, 1.1, 1.0, 0.5)])
def test_median_is_the_middle_of_the_nets_in_either_order(tmp_path, rcx_cases, capsys, order):
    rows = pending(tmp_path, f"{rcx.NET_KEY}:*")
    assert command(rcx_cases, rows, block(tmp_path, {net: 5.0 * r for net, r in zip(NETS, order)})) == 0
    assert "median 1.050" in capsys.readouterr().out


def test_missing_pending_list_fails(tmp_path, rcx_cases, capsys):
    assert command(rcx_cases, tmp_path / "absent") == 1
    assert "cannot read the pending list" in capsys.readouterr().err


def test_command_fails_on_a_garbled_file(tmp_path, rcx_cases, capsys):
    shutil.copy(rcx_cases / "garbled.spice", tmp_path / "block.spice")
    assert rcx.main(["--spef", str(rcx_cases / "block_spef.txt"), "--magic", str(tmp_path / "block.spice"),
                     "--extracted", str(rcx_cases / "cells"), "--pending", str(pending(tmp_path))]) == 1
    assert "has no .ends" in capsys.readouterr().err
