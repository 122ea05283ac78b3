import csv
import io
import math
from pathlib import Path

import pytest

from hvst import context, liberty, ngspice

REPO = Path(__file__).resolve().parents[1]
QUANTITIES = {"rise": 2.0e-10, "fall": 1.9e-10, "slew_rise": 2.1e-10, "slew_fall": 2.3e-10,
              "charge_rise": -1.0e-13, "charge_fall": -8.0e-17, "peak_rise": -3.1e-4, "peak_fall": -1.6e-5,
              "load_rise": 8.1e-14, "load_fall": -7.9e-14}


def output(drop=None, **changed):
    lines = []
    for prefix in ("hv", "lv"):
        for name, value in QUANTITIES.items():
            key = f"{prefix}_{name}"
            if key != drop:
                lines.append(f"figure {key} {changed.get(key, value)}")
    return "noise\n" + "\n".join(lines) + "\n"


def result(**changed):
    values = dict(cell="hvst_nand2_1", vdd=3.3, rise=200.0, fall=190.0, slew_rise=210.0, slew_fall=230.0,
                  charge_rise=100.0, charge_fall=0.08, peak_rise=310.0, peak_fall=16.0, load=24.0)
    values.update(changed)
    return context.Result(**values)


# bench output

def test_figures_read_back_in_ps_fc_ua_and_ff():
    found = context.figures(output(), "context.sp")
    hv = found["hv"]
    assert (hv.cell, hv.vdd) == ("hvst_nand2_1", 3.3)
    assert (hv.rise, hv.fall) == (pytest.approx(200.0), pytest.approx(190.0))
    assert (hv.slew_rise, hv.slew_fall) == (pytest.approx(210.0), pytest.approx(230.0))
    assert (hv.charge_rise, hv.charge_fall) == (pytest.approx(100.0), pytest.approx(0.08))
    assert (hv.peak_rise, hv.peak_fall) == (pytest.approx(310.0), pytest.approx(16.0))
    assert hv.load == pytest.approx(8.0e-14 / 3.3 * 1e15)
    assert hv.energy == pytest.approx(3.3 * (100.0 + 0.08) / 2)
    assert found["lv"].cell == "sg13g2_nand2_1" and found["lv"].load == pytest.approx(8.0e-14 / 1.2 * 1e15)


def test_charge_returned_to_vdd_stays_negative():
    found = context.figures(output(lv_charge_fall=2.2e-16), "context.sp")
    assert found["lv"].charge_fall == pytest.approx(-0.22)


@pytest.mark.parametrize("missing", ["hv_rise", "lv_peak_fall", "hv_load_rise"])
def test_missing_figure_fails(missing):
    with pytest.raises(context.ContextError, match=f"no figure {missing}"):
        context.figures(output(drop=missing), "context.sp")


@pytest.mark.parametrize("value", ["$&hv_fall", "nan", "-inf", "1.9e-10.2"])
def test_garbled_figure_fails(value):
    with pytest.raises(ngspice.NgspiceError, match="unreadable figure 'figure hv_fall"):
        context.figures(output(hv_fall=value), "context.sp")


def test_empty_output_fails():
    with pytest.raises(context.ContextError, match="no figure hv_rise"):
        context.figures("", "context.sp")


@pytest.mark.parametrize("key, value, message", [
    ("lv_fall", -1e-12, "sg13g2_nand2_1 has a delay or slew that is not above zero"),
    ("hv_slew_rise", 0, "hvst_nand2_1 has a delay or slew that is not above zero"),
    ("hv_charge_rise", 1e-15, "hvst_nand2_1 draws no charge from VDD as its output rises"),
    ("lv_peak_rise", 1e-6, "sg13g2_nand2_1 draws no charge from VDD as its output rises"),
])
def test_impossible_figures_fail(key, value, message):
    with pytest.raises(context.ContextError, match=message):
        context.figures(output(**{key: value}), "context.sp")


def test_no_load_fails():
    with pytest.raises(context.ContextError, match="hvst_nand2_1 charges no load"):
        context.figures(output(hv_load_rise=0, hv_load_fall=0), "context.sp")


# deck

def netlist(folder, cell, ports):
    (folder / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} {ports}\n.ends {cell}\n")


def test_deck_includes_both_netlists_with_lv_and_hv_models(tmp_path):
    netlist(tmp_path, "hvst_nand2_1", "A B Y VDD VSS")
    netlist(tmp_path, "sg13g2_nand2_1", "Y A B VDD VSS")
    text = context.deck(tmp_path, REPO / "benches/context.sp")
    assert ".temp 25" in text and "cornerMOShv.lib mos_tt" in text and "cornerMOSlv.lib mos_tt" in text
    assert f".include {(tmp_path / 'sg13g2_nand2_1.spice').resolve()}" in text
    assert "Xhdut h2 vddh h3 vddh_dut vss hvst_nand2_1" in text and "Xldut l3 l2 vddl vddl_dut vss sg13g2_nand2_1" in text
    assert text.count("hvst_nand2_1\n") - 1 == text.count("sg13g2_nand2_1\n") - 1 == 13


def test_missing_extracted_netlist_fails(tmp_path):
    netlist(tmp_path, "sg13g2_nand2_1", "Y A B VDD VSS")
    with pytest.raises(context.ContextError, match="hvst_nand2_1.spice is missing .run signoff extract"):
        context.deck(tmp_path, REPO / "benches/context.sp")


def test_other_port_order_or_no_subcircuit_fails(tmp_path):
    netlist(tmp_path, "hvst_nand2_1", "A B Y VDD VSS")
    netlist(tmp_path, "sg13g2_nand2_1", "A B Y VDD VSS")
    with pytest.raises(context.ContextError, match="ports A B Y VDD VSS, the bench wires Y A B VDD VSS"):
        context.deck(tmp_path, REPO / "benches/context.sp")
    (tmp_path / "sg13g2_nand2_1.spice").write_text("* nothing\n")
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit sg13g2_nand2_1"):
        context.deck(tmp_path, REPO / "benches/context.sp")


def test_missing_bench_fails(tmp_path):
    netlist(tmp_path, "hvst_nand2_1", "A B Y VDD VSS")
    netlist(tmp_path, "sg13g2_nand2_1", "Y A B VDD VSS")
    with pytest.raises(context.ContextError, match="cannot read bench"):
        context.deck(tmp_path, tmp_path / "none.sp")


# liberty cross-check

def cell_library(tmp_path, cell="hvst_nand2_1", tables=("cell_rise", "cell_fall"), capacitance="0.006"):
    arcs = "".join(f"""
        timing () {{ related_pin : "A";
          {name} (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03");
            values ("0.1, 0.2", "0.14, 0.3"); }} }}
        timing () {{ related_pin : "B";
          {name} (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03");
            values ("1, 2", "1.4, 3"); }} }}""" for name in tables)
    path = tmp_path / "typ.lib"
    path.write_text(f"""library (x) {{
  cell ({cell}) {{
    pin (A) {{ direction : input; capacitance : {capacitance}; }}
    pin (B) {{ direction : input; capacitance : 0.009; }}
    pin (Y) {{ direction : output;{arcs}
    }}
  }}
}}
""")
    return path


def test_liberty_delays_at_the_bench_slews_and_load(tmp_path):
    delays, pin_load = context.liberty_delays(cell_library(tmp_path), result(slew_rise=100.0, slew_fall=300.0,
                                                                             load=20.0))
    assert delays["rise"] == pytest.approx(0.22 * 1e3)
    assert delays["fall"] == pytest.approx(0.15 * 1e3)
    assert pin_load == pytest.approx(24.0)


@pytest.mark.parametrize("cell, tables, capacitance, message", [
    ("hvst_inv_1", ("cell_rise", "cell_fall"), "0.006", "hvst_nand2_1 stands 0 times, not once"),
    ("hvst_nand2_1", ("cell_rise",), "0.006", "hvst_nand2_1 cell_fall from A stands 0 times, not once"),
    ("hvst_nand2_1", ("cell_rise", "cell_fall"), "x", "hvst_nand2_1 has no capacitance of pin A"),
])
def test_liberty_without_the_cell_an_edge_or_a_capacitance_fails(tmp_path, cell, tables, capacitance, message):
    with pytest.raises(context.ContextError, match=message):
        context.liberty_delays(cell_library(tmp_path, cell, tables, capacitance), result(slew_rise=200.0,
                                                                                         slew_fall=200.0, load=20.0))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(context.ContextError, match="none.lib is missing"):
        context.liberty_delays(tmp_path / "none.lib", result())


@pytest.mark.parametrize("rise, fall, problems", [
    (110.0, 90.0, 0), (110.2, 100.0, 1), (100.0, 89.8, 1), (89.8, 110.2, 2),
])
def test_delay_crosscheck_holds_a_tenth(rise, fall, problems):
    found = context.delay_crosscheck(result(rise=rise, fall=fall), {"rise": 100.0, "fall": 100.0})
    assert len(found) == problems


def test_delay_crosscheck_catches_a_factor_of_two_in_either_direction():
    expected = {"rise": 100.0, "fall": 100.0}
    assert context.delay_crosscheck(result(rise=200.0, fall=100.0), expected)
    assert context.delay_crosscheck(result(rise=100.0, fall=50.0), expected)


@pytest.mark.parametrize("bench, table", [(math.nan, 100.0), (100.0, 0.0), (-1.0, 100.0), (100.0, math.inf)])
def test_bad_delays_cannot_be_compared(bench, table):
    with pytest.raises(context.ContextError, match="are not both above zero"):
        context.delay_crosscheck(result(rise=bench), {"rise": table, "fall": 190.0})


# charge cross-check

@pytest.mark.parametrize("charge, problems", [
    (0.801 * 99.0, 0), (0.799 * 99.0, 1), (1.599 * 99.0, 0), (1.601 * 99.0, 1), (99.0 / 2, 1), (99.0 * 2, 1),
])
def test_charge_crosscheck_band(charge, problems):
    assert len(context.charge_crosscheck(result(charge_rise=charge), 30.0)) == problems


def test_charge_crosscheck_catches_a_swapped_edge():
    swapped = result(charge_rise=0.08, charge_fall=100.0)
    assert context.charge_crosscheck(swapped, 30.0)
    assert not context.charge_crosscheck(result(), 30.0)


@pytest.mark.parametrize("charge, capacitance", [(math.nan, 30.0), (100.0, 0.0)])
def test_charge_crosscheck_without_figures_fails(charge, capacitance):
    assert context.charge_crosscheck(result(charge_rise=charge), capacitance)


def test_rising_capacitance_from_the_extracted_netlist(tmp_path):
    path = tmp_path / "hvst_nand2_1.spice"
    path.write_text("* x\n.subckt hvst_nand2_1 A B Y VDD VSS\n"
                    "X0 VDD A Y VDD sg13_hv_pmos w=2u l=0.5u\nX1 s1 A Y VSS sg13_hv_nmos w=1u l=0.5u\n"
                    "X2 Y B VDD VDD sg13_hv_pmos w=2u l=0.5u\nX3 VSS B s1 VSS sg13_hv_nmos w=1u l=0.5u\n"
                    "Cw0 A Y 1e-15\nCw1 Y VSS 2e-15\nCw2 A VDD 0.5e-15\n.ends\n")
    found = context.rising_capacitance(path, "hvst_nand2_1", oxide=4e-15)
    assert found == pytest.approx(3.0 + 4 * (1.5 + 1.5 * 4.0))


def test_rising_capacitance_without_the_netlist_or_the_output_fails(tmp_path):
    with pytest.raises(Exception, match="cannot read netlist"):
        context.rising_capacitance(tmp_path / "none.spice", "hvst_nand2_1", oxide=4e-15)
    path = tmp_path / "hvst_nand2_1.spice"
    path.write_text("* x\n.subckt hvst_nand2_1 A B Y VDD VSS\nX1 s1 A Q VSS sg13_hv_nmos w=1u l=0.5u\n.ends\n")
    with pytest.raises(context.ContextError, match="no capacitance on Y of hvst_nand2_1"):
        context.rising_capacitance(path, "hvst_nand2_1", oxide=4e-15)


# table

def estimates():
    return {"hv": {"liberty_rise_delay": 199.0, "liberty_fall_delay": 198.0, "liberty_load": 17.3,
                   "estimated_rise_charge": 99.7},
            "lv": {"liberty_rise_delay": 94.6, "liberty_fall_delay": 112.0, "liberty_load": 11.5}}


def lv_result(**changed):
    values = dict(cell="sg13g2_nand2_1", vdd=1.2, rise=91.0, fall=99.0, slew_rise=91.0, slew_fall=110.0,
                  charge_rise=20.0, charge_fall=-0.2, peak_rise=140.0, peak_fall=5.0, load=13.2)
    values.update(changed)
    return context.Result(**values)


def write(tmp_path, lines, name="context.csv"):
    path = tmp_path / name
    path.write_text("# generated\n" + "\n".join(lines) + "\n")
    return path


def test_table_reads_back(tmp_path):
    lines = context.rows({"hv": result(), "lv": lv_result()}, estimates())
    found = context.read_table(write(tmp_path, lines))
    assert found["rise_delay"] == {"hvst_nand2_1": 200.0, "sg13g2_nand2_1": 91.0, "ratio": pytest.approx(2.198)}
    assert found["energy"]["hvst_nand2_1"] == pytest.approx(165.1, abs=0.1)
    assert found["fall_charge"] == {"hvst_nand2_1": 0.08, "sg13g2_nand2_1": -0.2}
    assert found["supply"] == {"hvst_nand2_1": 3.3, "sg13g2_nand2_1": 1.2}
    assert found["estimated_rise_charge"] == {"hvst_nand2_1": 99.7}


@pytest.mark.parametrize("hv_rise, lv_rise", [(200.0, 91.0), (91.0, 200.0)])
def test_the_row_ranks_nothing(tmp_path, hv_rise, lv_rise):
    lines = context.rows({"hv": result(rise=hv_rise), "lv": lv_result(rise=lv_rise)}, estimates())
    assert lines[0] == "figure,unit,hvst_nand2_1,sg13g2_nand2_1,ratio"
    words = ",".join(lines).lower()
    assert not any(word in words for word in ("best", "least", "worst", "rank", "winner", "better"))
    assert [line.split(",")[0] for line in lines[1:]] == (
        [key for key, _, _ in context.ROWS] + [key for key, _ in context.ESTIMATES])


def test_garbled_or_short_table_fails(tmp_path):
    lines = context.rows({"hv": result(), "lv": lv_result()}, estimates())
    with pytest.raises(context.ContextError, match="no heading"):
        context.read_table(write(tmp_path, lines[1:]))
    with pytest.raises(context.ContextError, match="'x' is not a number"):
        context.read_table(write(tmp_path, [lines[0], "rise_delay,ps,x,91,"] + lines[3:]))
    with pytest.raises(context.ContextError, match="has 4 fields, not 5"):
        context.read_table(write(tmp_path, lines[:2] + ["rise_delay,ps,200,91"] + lines[3:]))
    with pytest.raises(context.ContextError, match="no row energy"):
        context.read_table(write(tmp_path, [line for line in lines if not line.startswith("energy,")]))
    with pytest.raises(context.ContextError, match="cannot read context table"):
        context.read_table(tmp_path / "none.csv")


# compare

def committed():
    return {"rise_delay": {"hvst_nand2_1": 200.0, "sg13g2_nand2_1": 91.0}, "energy": {"hvst_nand2_1": 165.0}}


@pytest.mark.parametrize("value, problems", [(201.99, 0), (202.01, 1), (198.01, 0), (197.99, 1)])
def test_compare_holds_one_percent(value, problems):
    new = committed()
    new["rise_delay"] = dict(new["rise_delay"], hvst_nand2_1=value)
    out = io.StringIO()
    assert len(context.compare(new, committed(), out=out)) == problems
    assert out.getvalue().count("compare ") == 3


def test_compare_prints_every_difference():
    out = io.StringIO()
    context.compare(committed(), committed(), out=out)
    assert "compare rise_delay sg13g2_nand2_1: 91 against 91 committed, +0.000%" in out.getvalue()


def test_compare_fails_on_a_missing_row_or_column_in_either_table():
    new = committed()
    del new["energy"]
    assert context.compare(new, committed(), out=io.StringIO()) == ["the rerun has no row energy"]
    assert context.compare(committed(), new, out=io.StringIO()) == ["the committed table has no row energy"]
    new = committed()
    del new["rise_delay"]["sg13g2_nand2_1"]
    assert context.compare(new, committed(), out=io.StringIO()) == ["the rerun has no rise_delay of sg13g2_nand2_1"]
    assert context.compare(committed(), new, out=io.StringIO()) == [
        "the committed table has no rise_delay of sg13g2_nand2_1"]


def test_committed_table_reads_back():
    found = context.read_table(REPO / "reports/context.csv")
    assert found["supply"] == {"hvst_nand2_1": 3.3, "sg13g2_nand2_1": 1.2}
    text = (REPO / "reports/context.csv").read_text().splitlines()
    assert text[0] == "# generated by python -m hvst.context; do not edit"
    assert text[1] == "# command: make context"


def test_liberty_input_capacitance_holds_the_load_that_the_bench_measures():
    table = {row[0]: row for row in csv.reader(line for line in (REPO / "reports/context.csv").read_text().splitlines()
                                                if not line.startswith("#"))}
    bench, liberty_load = float(table["load"][2]), float(table["liberty_load"][2])
    assert abs(liberty_load / bench - 1) <= 0.10


def test_committed_table_holds_the_committed_liberty_capacitance():
    found = context.read_table(REPO / "reports/context.csv")
    library = liberty.parse(REPO / "lib/hvst_typ_3p30V_25C.lib")
    pin = library.get_group("cell", "hvst_nand2_1").get_group("pin", "A")
    assert found["liberty_load"]["hvst_nand2_1"] == pytest.approx(4 * float(pin["capacitance"]) * 1e3, rel=5e-4)
