import math
from pathlib import Path

import pytest

from hvst import fo4, liberty, ngspice

REPO = Path(__file__).resolve().parents[1]
QUANTITIES = {"fall": 1.3e-10, "rise": 1.7e-10, "slew_rise": 1.8e-10, "slew_fall": 1.5e-10,
              "charge_fall": -1.98e-14, "charge_rise": 1.98e-14}


def output(drop=None):
    lines = [f"figure {prefix}_{name} {value}" for prefix in ("hv", "lv") for name, value in QUANTITIES.items()
             if f"{prefix}_{name}" != drop]
    return "\n".join(lines) + "\n"


def test_figures_give_delays_slews_and_capacitance():
    found = fo4.figures(output(), "fo4.sp")
    hv, lv = found["hv"], found["lv"]
    assert hv.fo4 == pytest.approx(0.15)
    assert hv.capacitance == pytest.approx(1.98e-14 / 3.3 * 1e15)
    assert lv.capacitance == pytest.approx(1.98e-14 / 1.2 * 1e15)
    assert (hv.slew_rise, hv.slew_fall) == (pytest.approx(0.18), pytest.approx(0.15))


@pytest.mark.parametrize("missing", ["hv_rise", "lv_charge_fall"])
def test_missing_figure_fails(missing):
    with pytest.raises(fo4.Fo4Error, match=f"no figure {missing}"):
        fo4.figures(output(drop=missing), "fo4.sp")


@pytest.mark.parametrize("value", ["$&hv_rise", "nan", "inf"])
def test_garbled_figure_fails(value):
    text = output().replace("figure hv_rise 1.7e-10", f"figure hv_rise {value}")
    with pytest.raises(ngspice.NgspiceError, match="unreadable figure 'figure hv_rise"):
        fo4.figures(text, "fo4.sp")


def test_delay_not_above_zero_fails():
    text = output().replace("figure lv_fall 1.3e-10", "figure lv_fall -1e-12")
    with pytest.raises(fo4.Fo4Error, match="sg13g2_inv_1 has a delay or slew that is not above zero"):
        fo4.figures(text, "fo4.sp")


@pytest.mark.parametrize("bench, table, ok", [
    (1.099, 1.0, True), (1.101, 1.0, False), (0.901, 1.0, True), (0.899, 1.0, False),
    (1.0, 1.101, True), (1.0, 1.112, False),
])
def test_bench_and_liberty_agree_within_a_tenth(bench, table, ok):
    assert fo4.agrees(bench, table) is ok


@pytest.mark.parametrize("bench, table", [(math.nan, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, math.inf)])
def test_bad_delays_cannot_be_compared(bench, table):
    with pytest.raises(fo4.Fo4Error, match="are not both above zero"):
        fo4.agrees(bench, table)


def cell_library(tmp_path, cell="hvst_inv_1", tables=("cell_rise", "cell_fall")):
    arcs = "".join(f"""
        {name} (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.14, 0.3"); }}""" for name in tables)
    path = tmp_path / "typ.lib"
    path.write_text(f"""library (x) {{
  cell ({cell}) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";{arcs}
      }}
    }}
  }}
}}
""")
    return path


def result(capacitance=5.0, slew=0.15):
    return fo4.Result("hvst_inv_1", 3.3, 0.2, 0.1, slew, slew, capacitance, capacitance)


def test_liberty_fo4_at_four_loads_and_the_bench_slews(tmp_path):
    delay, load = fo4.liberty_fo4(cell_library(tmp_path), result())
    assert load == pytest.approx(0.02)
    assert delay == pytest.approx(0.185)


@pytest.mark.parametrize("cell, tables, message", [
    ("hvst_buf_1", ("cell_rise", "cell_fall"), "hvst_inv_1 stands 0 times, not once"),
    ("hvst_inv_1", ("cell_rise",), "hvst_inv_1 cell_fall stands 0 times, not once"),
])
def test_liberty_without_the_inverter_or_an_edge_fails(tmp_path, cell, tables, message):
    with pytest.raises(fo4.Fo4Error, match=message):
        fo4.liberty_fo4(cell_library(tmp_path, cell, tables), result())


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(fo4.Fo4Error, match="is missing"):
        fo4.liberty_fo4(tmp_path / "none.lib", result())
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (hvst_inv_1) {")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        fo4.liberty_fo4(path, result())


def test_load_past_the_table_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="load .* lies outside the table"):
        fo4.liberty_fo4(cell_library(tmp_path), result(capacitance=8.0))


def netlist(folder, cell, ports):
    (folder / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} {ports}\n.ends {cell}\n")


def test_deck_includes_both_netlists_at_tt_and_25_c(tmp_path):
    netlist(tmp_path, "hvst_inv_1", "A Y VDD VSS")
    netlist(tmp_path, "sg13g2_inv_1", "Y A VDD VSS")
    text = fo4.deck(tmp_path, REPO / "benches/fo4.sp")
    assert ".temp 25" in text and "cornerMOShv.lib mos_tt" in text and "cornerMOSlv.lib mos_tt" in text
    assert f".include {(tmp_path / 'hvst_inv_1.spice').resolve()}" in text
    assert "Xhdut h2 h3 vddh vss hvst_inv_1" in text and "Xldut l3 l2 vddl vss sg13g2_inv_1" in text


def test_deck_refuses_another_port_order_and_a_missing_netlist(tmp_path):
    netlist(tmp_path, "hvst_inv_1", "A Y VDD VSS")
    with pytest.raises(fo4.Fo4Error, match="sg13g2_inv_1.spice is missing"):
        fo4.deck(tmp_path, REPO / "benches/fo4.sp")
    netlist(tmp_path, "sg13g2_inv_1", "A Y VDD VSS")
    with pytest.raises(fo4.Fo4Error, match="ports A Y VDD VSS, the bench wires Y A VDD VSS"):
        fo4.deck(tmp_path, REPO / "benches/fo4.sp")
    (tmp_path / "sg13g2_inv_1.spice").write_text("* nothing here\n")
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit sg13g2_inv_1"):
        fo4.deck(tmp_path, REPO / "benches/fo4.sp")


def test_rows_give_hv_over_lv_and_only_measured_columns():
    hv = fo4.Result("hvst_inv_1", 3.3, 0.168, 0.134, 0.18, 0.15, 6.0, 6.2)
    lv = fo4.Result("sg13g2_inv_1", 1.2, 0.064, 0.068, 0.09, 0.11, 3.0, 3.2)
    lines = fo4.rows({"hv": hv, "lv": lv}, 0.15, 0.0244)
    assert lines[0] == "quantity,hvst_inv_1,sg13g2_inv_1,ratio"
    assert all(line.count(",") == 3 for line in lines)
    table = {line.split(",")[0]: line.split(",")[1:] for line in lines[1:]}
    assert table["fo4_ps"] == ["151.0", "66.0", "2.29"]
    assert table["rise_ps"] == ["168.0", "64.0", "2.62"]
    assert table["fall_ps"] == ["134.0", "68.0", "1.97"]
    assert table["input_fF"] == ["6.10", "3.10", "1.97"]
    assert table["bench_against_liberty_pct"] == ["0.7", "", ""]
