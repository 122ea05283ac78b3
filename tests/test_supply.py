from pathlib import Path

import pytest

from hvst import corners, cut, supply

REPO = Path(__file__).resolve().parents[1]
LIBERTY = REPO / "lib/hvst_typ_3p30V_25C.lib"


@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    return supply.read_cells(LIBERTY, ["hvst_c2_1"])


# measurement

def test_crossings_are_interpolated_in_one_direction():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 2.0]
    assert supply.crossings(times, values, 1.0, True) == pytest.approx([0.5, 2.5])
    assert supply.crossings(times, values, 1.0, False) == pytest.approx([1.5])
    assert supply.crossings(times, values, 1.0, True, start=0.6) == pytest.approx([2.5])


def test_charge_is_the_integral_in_pc_with_interpolated_ends():
    times, current = [0.0, 1.0, 2.0], [0.0, 1e-3, 0.0]
    assert supply.charge(times, current, 0.0, 2.0) == pytest.approx(1.0)
    assert supply.charge(times, current, 0.5, 1.5) == pytest.approx(0.75)
    with pytest.raises(supply.SupplyError, match="no sample"):
        supply.charge(times, current, 0.0, 2.5)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_peak_is_the_largest_sample_in_its_window(values):
    assert supply.peak([0.0, 1.0, 2.0], values, 0.0, 2.0) == 3.0


def test_a_window_without_samples_has_no_peak():
    with pytest.raises(supply.SupplyError, match="no sample"):
        supply.peak([0.0, 1.0], [1.0, 2.0], 1.5, 1.8)


def test_switched_capacitance_sums_the_given_nets():
    assert supply.switched_capacitance({"a": 1e-15, "b": 2e-15, "c": 4e-15}, {"a", "c", "d"}) == pytest.approx(5e-15)


# decks

def test_deck_ties_the_tie_outputs_and_writes_its_probes(tmp_path):
    text = supply.deck("segment C", tmp_path / "cut.spice", ("XSEG", "segment_C"), ["a", "y", "VDD", "VSS", "lo"],
                       corners.Condition("tt", 3.3, 25), ["Va a 0 0"], 12.0, 0.02, ["seg.txt", "v(y)", "i(Vdd)"],
                       ["meas tran t1 when v(y)=1.65 rise=1"])
    lines = text.splitlines()
    assert lines[0] == "* segment C"
    assert f".include {(tmp_path / 'cut.spice').resolve()}" in lines
    assert "Vdd VDD 0 3.3" in lines and "Vtie_lo lo VSS 0" in lines and "Va a 0 0" in lines
    assert "XSEG a y VDD VSS lo segment_C" in lines
    assert "tran 20p 12.0000n 0 20p" in lines
    assert "wrdata seg.txt v(y) i(Vdd)" in lines
    assert lines.index("meas tran t1 when v(y)=1.65 rise=1") < lines.index(".endc")


# waveforms, capacitance, liberty and extraction

def test_waveform_is_read_with_current_drawn_positive(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text(" time v(out) i(vdd)\n 0 0 -1e-5\n 2e-11 0.5 -2e-5\n")
    times, out, current = supply.read_waveform(path)
    assert times == pytest.approx([0.0, 0.02]) and out == [0.0, 0.5] and current == [1e-5, 2e-5]


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("time v(y) i(vdd)\n0 0 0\n1 0 0\n", "heading"),
                                           ("", "heading")])
def test_a_missing_or_headless_waveform_fails(tmp_path, text, message):
    path = tmp_path / "ring.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_waveform(path)


def test_a_garbled_waveform_fails(cases):
    with pytest.raises(supply.SupplyError, match="line 4 is not three numbers"):
        supply.read_waveform(cases / "rings/waveform_garbled.txt")


def test_net_capacitance_sums_magic_and_gates(cases):
    circuit = cut.read(cases / "rings/block.spice")
    found = supply.net_capacitance(circuit, 4e-15)
    # C0, C2, C12 and the gates of X2, X3 (2 and 1 um by 0.45 um) on a_10_20#
    assert found["a_10_20#"] == pytest.approx((1.5 + 0.05 + 0.0) * 1e-15 + 1.35 * 4e-15)


def test_lookup_is_exact_on_the_grid_and_refuses_points_outside(library):
    arc = supply.deciding_arc(library["hvst_c2_1"], "rise")
    table = arc.delay
    assert supply.lookup(table, table.slews[1], table.loads[2], "x") == pytest.approx(table.values[1][2])
    middle = supply.lookup(table, (table.slews[1] + table.slews[2]) / 2, table.loads[2], "x")
    assert middle == pytest.approx((table.values[1][2] + table.values[2][2]) / 2)
    assert supply.lookup(table, table.slews[-1], table.loads[-1], "x") == pytest.approx(table.values[-1][-1])
    with pytest.raises(supply.SupplyError, match="outside the table"):
        supply.lookup(table, table.slews[-1] * 1.001, table.loads[0], "x")
    with pytest.raises(supply.SupplyError, match="outside the table"):
        supply.lookup(table, table.slews[0], table.loads[-1] * 1.001, "x")


def test_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(supply.SupplyError, match="hvst_nosuch_1 stands 0 times"):
        supply.read_cells(LIBERTY, ["hvst_nosuch_1"])


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (hvst_c2_1) { area : 1;\n")
    with pytest.raises(Exception, match="cannot read"):
        supply.read_cells(path, ["hvst_c2_1"])


def test_extraction_of_a_cell_names_its_hv_devices():
    gds = REPO / "build/gds/hvst_c2_1.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make gds")
    out = REPO / "build/tests/extract_block/hvst_c2_1.spice"
    circuit = supply.extract(gds, "hvst_c2_1", out)
    models = sorted(d.kind for d in circuit.mos())
    assert models == ["nmos"] * 4 + ["pmos"] * 4
    assert "sg13_hv_nmos" in out.read_text() and "sg13_hv_pmos" in out.read_text()
    capacitors = [d for d in circuit.devices.values() if d.kind == "capacitor"]
    assert len(capacitors) > 10 and sum(c.params["value"] for c in capacitors) > 1e-15
    assert {"I1", "I2", "Y", "VDD", "VSS"} <= set(circuit.ports)


def test_extraction_of_a_missing_gds_fails():
    with pytest.raises(supply.SupplyError, match="no GDS"):
        supply.extract(REPO / "build/gds/hvst_nosuch_1.gds", "hvst_nosuch_1",
                           REPO / "build/tests/extract_block/nosuch.spice")


def test_extraction_of_a_missing_top_cell_fails():
    gds = REPO / "build/gds/hvst_c2_1.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make gds")
    with pytest.raises(supply.SupplyError, match="holds no cell rings"):
        supply.extract(gds, "rings", REPO / "build/tests/extract_block/rings.spice")


def test_extraction_of_a_garbled_gds_fails(tmp_path):
    gds = REPO / "build/tests/extract_block/garbled.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream")
    with pytest.raises(supply.SupplyError):
        supply.extract(gds, "rings", REPO / "build/tests/extract_block/garbled.spice")




@pytest.mark.parametrize("share, ok", [(1.499, True), (1.501, False)])
def test_lookup_reaches_past_the_largest_load_linearly_up_to_its_limit(library, share, ok):
    table = supply.deciding_arc(library["hvst_c2_1"], "rise").delay
    slew, last, before = table.slews[0], table.loads[-1], table.loads[-2]
    load = share * last
    if not ok:
        with pytest.raises(supply.SupplyError, match="outside the table"):
            supply.lookup(table, slew, load, "x", reach=1.5)
        return
    slope = (table.values[0][-1] - table.values[0][-2]) / (last - before)
    expected = table.values[0][-1] + slope * (load - last)
    assert supply.lookup(table, slew, load, "x", reach=1.5) == pytest.approx(expected)
    with pytest.raises(supply.SupplyError, match="outside the table"):
        supply.lookup(table, slew, load, "x")


def test_deck_stops_at_each_condition_in_turn(tmp_path):
    text = supply.deck("ring", tmp_path / "cut.spice", ("XRING", "ring_C"), ["a", "y", "VDD", "VSS"],
                       corners.Condition("tt", 3.3, 25), [], 100.0, 0.02, ["ring.txt", "v(y)"],
                       until=["v(y) > 1.65", "v(y) < 1.65", "v(y) > 1.65"], options=["option klu"])
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    assert control[4:7] == ["option klu", "stop when v(y) > 1.65", "tran 20p 100.0000n 0 20p"]
    assert control[7:13] == ["delete all", "stop when v(y) < 1.65", "resume", "delete all", "stop when v(y) > 1.65",
                             "resume"]
    assert control[13:15] == ["delete all", "wrdata ring.txt v(y)"]


# post-layout terms

MAGIC = """* made-up netlist as Magic writes it
.subckt top a y VDD VSS
X0 y a VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u
X1 y a VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
C0 y VSS 1.5f
.ends
"""


def test_post_layout_terms_go_on_every_mos_line_and_nowhere_else():
    text = supply.post_layout(MAGIC, "top.spice")
    lines = text.splitlines()
    assert lines[2].endswith("l=0.45u pre_layout=0") and lines[3].endswith("l=0.45u pre_layout=0")
    assert lines[4] == "C0 y VSS 1.5f"
    assert supply.post_layout(text, "top.spice") == text


@pytest.mark.parametrize("change, message", [
    (("l=0.45u\nX1", "l=0.45u pre_layout=1\nX1"), "X0 has pre_layout=1"),
    (("w=2u l=0.45u\n", "w=2u\n+ l=0.45u\n"), "the line of X0 continues"),
    (("sg13_hv_pmos", "sg13_hv_xmos"), None),
])
def test_post_layout_terms_refuse_what_they_cannot_set(change, message):
    text = MAGIC.replace(*change)
    if message is None:
        # a device of no kit MOS model is left as it is
        assert "xmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u\n" in supply.post_layout(text, "top.spice")
        return
    with pytest.raises(supply.SupplyError, match=message):
        supply.post_layout(text, "top.spice")


def test_post_layout_terms_need_a_mos_line():
    with pytest.raises(supply.SupplyError, match="no MOS device line"):
        supply.post_layout("* nothing\n.subckt top a\nC0 a 0 1f\n.ends\n", "top.spice")
