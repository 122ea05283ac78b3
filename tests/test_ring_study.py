import io
from pathlib import Path

import pytest

from hvst import chain, corners, cut, kit, ring_study, schematic

REPO = Path(__file__).resolve().parents[1]
VDD = 3.3
PERIOD = 2.0
STEP = 0.01
LIBERTY = REPO / "lib/hvst_typ_3p30V_25C.lib"


def level(t, start, periods, low=0.0, high=VDD):
    """A square wave of PERIOD with 0.1 ns edges, rising at start + k PERIOD, for the given number of periods."""
    if t < start or t >= start + periods * PERIOD:
        return low
    phase = (t - start) % PERIOD
    if phase < 0.1:
        return low + (high - low) * phase / 0.1
    if phase < 1.0:
        return high
    if phase < 1.1:
        return high - (high - low) * (phase - 1.0) / 0.1
    return low


def pulse(t, centre, peak, base):
    return max(0.0, peak * (1 - abs(t - centre) / (base / 2)))


def wave(periods=8, start=1.0, rise_peaks=None, low=0.0):
    """Output and supply current: a 100 uA pulse of 10 fC after each rise, a 60 uA one of 12 fC after each fall."""
    times = [round(k * STEP, 6) for k in range(int((start + periods * PERIOD + 2) / STEP))]
    out = [level(t, start, periods, low) for t in times]
    current = []
    for t in times:
        total = 0.0
        for k in range(periods):
            rise = start + k * PERIOD
            peak = (rise_peaks or {}).get(k, 100e-6)
            total += pulse(t, rise + 0.4, peak, 0.2) + pulse(t, rise + 1.4, 60e-6, 0.4)
        current.append(total)
    return times, out, current


def test_figures_of_a_known_wave():
    found, edges = ring_study.figures(*wave(), VDD, start=0.5)
    assert found["period"] == pytest.approx(PERIOD)
    assert found["rise_charge"] == pytest.approx(0.010)
    assert found["fall_charge"] == pytest.approx(0.012)
    assert found["rise_peak"] == pytest.approx(100.0)
    assert found["fall_peak"] == pytest.approx(60.0)
    assert found["energy"] == pytest.approx(0.022 * VDD)
    assert len(edges.rises) == 7 and len(edges.falls) == 5
    assert edges.rises[0] == pytest.approx(1.05)


@pytest.mark.parametrize("peaks", [{1: 140e-6, 3: 120e-6}, {1: 120e-6, 3: 140e-6}])
def test_peak_is_the_largest_of_the_counted_periods(peaks):
    found, _ = ring_study.figures(*wave(rise_peaks=peaks), VDD, start=0.5)
    assert found["rise_peak"] == pytest.approx(140.0)


def test_start_up_period_is_not_counted():
    found, _ = ring_study.figures(*wave(rise_peaks={0: 500e-6}), VDD, start=0.5)
    assert found["rise_peak"] == pytest.approx(100.0)


@pytest.mark.parametrize("periods, ok", [(6, True), (5, False)])
def test_the_count_needs_a_start_up_and_five_periods(periods, ok):
    times, out, current = wave(periods=periods)
    out = [VDD if t >= 1.0 + periods * PERIOD else v for t, v in zip(times, out)]
    if ok:
        ring_study.figures(times, out, current, VDD, start=0.5)
    else:
        with pytest.raises(ring_study.StudyError, match="does not oscillate"):
            ring_study.figures(times, out, current, VDD, start=0.5)


def test_a_wave_that_stops_fails():
    times, out, current = wave(periods=3)
    with pytest.raises(ring_study.StudyError, match="3 times"):
        ring_study.figures(times, out, current, VDD, start=0.5)


@pytest.mark.parametrize("low, ok", [(0.1 * VDD - 0.01, True), (0.1 * VDD + 0.01, False)])
def test_every_period_swings_to_both_rails(low, ok):
    times, out, current = wave(low=low)
    if ok:
        ring_study.figures(times, out, current, VDD, start=0.5)
    else:
        with pytest.raises(ring_study.StudyError, match="swings"):
            ring_study.figures(times, out, current, VDD, start=0.5)


# cross-checks

def estimate(rise_charge=7.6, fall_charge=9.3, rise_peak=1400.0, fall_peak=1300.0):
    return chain.Estimate(rise_charge, fall_charge, (rise_charge + fall_charge) * VDD, rise_peak, fall_peak, {})


def ring_figures(found):
    return {"energy": found.energy, "rise_charge": found.rise_charge, "fall_charge": found.fall_charge,
            "rise_peak": found.rise_peak, "fall_peak": found.fall_peak}


@pytest.mark.parametrize("key", [key for key, _, _ in ring_study.CHAIN_FIGURES])
@pytest.mark.parametrize("edge, shift, ok", [(0, 1.001, True), (0, 0.999, False), (1, 0.999, True), (1, 1.001, False)])
def test_chain_crosschecks_just_inside_and_past_their_band(key, edge, shift, ok):
    expected = estimate()
    found = ring_figures(expected)
    found[key] *= ring_study.CHAIN_BAND[edge] * shift
    checks = ring_study.chain_crosschecks("C", found, expected)
    assert (checks[key] == []) == ok


def test_bands_break_on_a_factor_of_two():
    for band in (ring_study.PERIOD_BAND, ring_study.CHAIN_BAND):
        assert band[0] > 0.5 and band[1] < 2.0


@pytest.mark.parametrize("rise, fall", [(7.6, 9.3), (9.3, 7.6)])
def test_a_swapped_edge_fails_the_ratio_of_the_edges(rise, fall):
    expected = estimate(rise, fall)
    found = ring_figures(expected)
    assert all(problems == [] for problems in ring_study.chain_crosschecks("C", found, expected).values())
    found["rise_charge"], found["fall_charge"] = found["fall_charge"], found["rise_charge"]
    assert ring_study.chain_crosschecks("C", found, expected)["edges"] != []


def test_switched_nets_by_half_period():
    edges = ring_study.Edges([1, 3, 5, 7, 9, 11, 13], [4, 6, 8, 10, 12])
    rising, falling = ring_study.switched({"a": 3.0, "b": 3.99, "c": 4.0, "d": 4.99, "e": 5.0}, edges)
    assert rising == {"a", "b"} and falling == {"c", "d"}


def test_oxide_capacitance_of_the_kit():
    assert kit.oxide_capacitance() == pytest.approx(3.9 * 8.854e-12 / 7.4256e-9 * 1e-12)


# liberty

@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing")
    return ring_study.read_cells(LIBERTY, ["hvst_c2_1", "hvst_c3_1", "hvst_g2_1", "hvst_g3_1", "hvst_gm9_1"])


@pytest.mark.parametrize("cell, edge, when", [("hvst_c2_1", "rise", "I2"), ("hvst_c2_1", "fall", "!I2"),
                                              ("hvst_c3_1", "rise", "I2 & I3"),
                                              ("hvst_gm9_1", "fall", "!I2 & !I3 & !I4 & !I5 & !I6 & !I7 & !I8 & !I9")])
def test_deciding_arc_has_the_other_inputs_at_the_new_level(library, cell, edge, when):
    assert ring_study.deciding_arc(library[cell], edge).when == when


def test_liberty_period_sums_rise_and_fall_of_every_stage(library):
    stages = [ring_study.Stage("hvst_c2_1", 0.025)] * 4
    one = ring_study.liberty_period(stages[:1], library, laps=3)
    assert ring_study.liberty_period(stages, library) == pytest.approx(4 * one, rel=1e-4)
    rise, fall = (ring_study.deciding_arc(library["hvst_c2_1"], edge) for edge in ("rise", "fall"))
    assert min(rise.delay.values[0]) + min(fall.delay.values[0]) < one


@pytest.mark.parametrize("edge, shift, ok", [(0, 1.001, True), (0, 0.999, False), (1, 0.999, True), (1, 1.001, False)])
def test_period_crosscheck_just_inside_and_past_its_band(library, edge, shift, ok):
    stages = [ring_study.Stage("hvst_c3_1", 0.01), ring_study.Stage("hvst_c2_1", 0.06)] * 3
    expected = ring_study.liberty_period(stages, library)
    measured = expected * ring_study.PERIOD_BAND[edge] * shift
    assert (ring_study.period_crosscheck("C", measured, stages, library) == []) == ok


@pytest.mark.parametrize("name, cells, transistors", [("C", 9, 84), ("G", 9, 132), ("GM", 3, 56)])
def test_segment_figures_follow_the_cell_table(library, name, cells, transistors):
    found = ring_study.segment_figures(name, library)
    assert (found["cells"], found["transistors"]) == (cells, transistors)
    assert found["area"] > 0


# table

def rings():
    base = {"cells": 9, "transistors": 84, "area": 300.0, "period": 20.0, "energy": 1.5, "rise_peak": 900.0,
            "rise_charge": 0.3, "fall_peak": 700.0, "fall_charge": 0.15, "coupling": 2.0}
    return {"C": base, "G": dict(base, transistors=132, period=24.0),
            "GM": dict(base, cells=3, transistors=56, period=15.0)}


def condition():
    return corners.Condition("tt", 3.3, 25)


CONTEXT = ({"supply": [3.3, 1.2], "rise_delay": [203.9, 91.4], "fall_delay": [191.7, 99.57], "energy": [165.6, 11.8],
            "rise_peak": [310.2, 141.7], "rise_charge": [100.3, 19.89], "fall_peak": [16.24, 5.07],
            "fall_charge": [0.0822, -0.22]}, "make context", "8dab6c2f080b354b2756cc8604c27f91fa47ad51")


def test_table_has_its_stamp_rows_and_ratios(tmp_path):
    text = ring_study.table_lines(rings(), "make study", condition(), CONTEXT)
    lines = text.splitlines()
    assert lines[0] == "# generated by python -m hvst.ring_study; do not edit"
    assert lines[1] == "# command: make study"
    assert lines[2].startswith("# commit: ")
    assert "figure,unit,C,G,GM,hvst_nand2_1,sg13g2_nand2_1,paper" in lines
    assert "speedup_over_C,,,,1.3333,,,1.1 to 1.6" in lines
    assert "context_rise_delay,ps,,,,203.9,91.4," in lines
    assert any("make context at commit 8dab6c2f080b354b2756cc8604c27f91fa47ad51" in line for line in lines[:5])
    path = tmp_path / "ring_table.csv"
    path.write_text(text)
    table = ring_study.read_table(path)
    assert table["period"] == {"C": 20.0, "G": 24.0, "GM": 15.0}
    assert table["transistors_over_G"] == {"GM": pytest.approx(56 / 132, abs=1e-4)}


def test_paper_ratios_are_noted_never_required():
    notes = ring_study.paper_notes(ring_study.ratios(rings()))
    assert "1.333, inside the paper's 1.1 to 1.6" in notes[0]
    assert "1.600, inside" in notes[1]
    far = dict(rings(), GM=dict(rings()["GM"], period=10.0))
    assert "2.000, outside" in ring_study.paper_notes(ring_study.ratios(far))[0]


def written(tmp_path, figures, name):
    path = tmp_path / name
    path.write_text(ring_study.table_lines(figures, "make study", condition(), CONTEXT))
    return ring_study.read_table(path)


@pytest.mark.parametrize("share, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_compare_fails_past_one_percent(tmp_path, share, ok):
    committed = written(tmp_path, rings(), "committed.csv")
    changed = rings()
    changed["G"] = dict(changed["G"], rise_charge=0.3 * share)
    out = io.StringIO()
    problems = ring_study.compare(written(tmp_path, changed, "rerun.csv"), committed, out=out)
    assert (problems == []) == ok
    printed = out.getvalue().splitlines()
    assert len(printed) == 10 * 3 + 4 + 8 * 2
    assert any(line.startswith("compare rise_charge G: ") for line in printed)


def test_compare_fails_on_a_row_missing_from_the_rerun(tmp_path):
    committed = written(tmp_path, rings(), "committed.csv")
    rerun = dict(committed)
    del rerun["energy"]
    assert ring_study.compare(rerun, committed, out=io.StringIO()) == ["the rerun has no row energy"]


def test_a_table_missing_a_row_fails(tmp_path):
    path = tmp_path / "ring_table.csv"
    path.write_text("\n".join(line for line in ring_study.table_lines(rings(), "make study", condition(), CONTEXT).splitlines()
                              if not line.startswith("fall_peak")))
    with pytest.raises(ring_study.StudyError, match="no row fall_peak"):
        ring_study.read_table(path)


@pytest.mark.parametrize("change, message", [(("period,ns,20.0000", "period,ns,twenty"), "not a number"),
                                             (("period,ns,20.0000,", "period,ns,20.0000"), "fields"),
                                             (("context_fall_delay,ps,,,,191.7", "context_fall_delay,ps,,,,x"),
                                              "not a number"),
                                             (("figure,unit", "name,unit"), "no heading")])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "ring_table.csv"
    path.write_text(ring_study.table_lines(rings(), "make study", condition(), CONTEXT).replace(*change))
    with pytest.raises(ring_study.StudyError, match=message):
        ring_study.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ring_study.StudyError, match="cannot read"):
        ring_study.read_table(tmp_path / "ring_table.csv")


# decks

def test_deck_counts_on_the_output_and_steps_by_20_ps(tmp_path):
    text = ring_study.deck("C", tmp_path / "ring_C.spice", ["c_en", "c_out", "VDD", "VSS", "hi"], condition(),
                           50.0, ["n1", "n2"])
    lines = text.splitlines()
    assert lines[0] == "* ring C at tt_3p30V_25C"
    assert "tran 20p 50.0000n 0 20p uic" in lines
    assert "Vtie_hi hi VDD 0" in lines
    assert "XRING c_en c_out VDD VSS hi ring_C" in lines
    assert "meas tran first_rise when v(c_out)=1.65 rise=2 td=30n" in lines
    assert "Vdd VDD 0 PWL(0 0 1n 3.3)" in lines
    assert "stop when v(c_en) > 1.65" in lines
    assert "meas tran net_1 when v(xring.n2)=1.65 rise=1 td=$&first_rise" in lines


def test_net_rises_reads_the_nets_that_rose():
    output = "net_0               =  1.500000e-08\nError: measure  net_1  when(WHEN) : out of interval\n"
    assert ring_study.net_rises(output, ["n1", "n2"], "ring.sp") == {"n1": pytest.approx(15.0)}


# extraction

def test_the_command_fails_without_an_extraction(tmp_path, capsys):
    status = ring_study.main(["run", "--extraction", str(tmp_path / "rings.spice"), "--folder", str(tmp_path)])
    assert status == 1
    assert "cannot read extracted netlist" in capsys.readouterr().err


# a run

RING_NETS = ("c_en", "c_out", "VDD", "VSS", "s0", "s1", "s2", "s3", "s4", "mid")


@pytest.mark.parametrize("estimate, ok", [(2.5, True), (1.0, False)])
def test_a_made_up_ring_runs_to_its_count(cases, estimate, ok):
    args = ("C", cases / "rings/ring_C.spice", ["c_en", "c_out", "VDD", "VSS"], {n: n for n in RING_NETS},
            corners.corner("typ_3p30V_25C"), estimate, REPO / "build/tests/ring_run")
    if not ok:
        with pytest.raises(ring_study.StudyError, match="does not oscillate within its count"):
            ring_study.run_ring(*args)
        return
    circuit, found, edges, rises = ring_study.run_ring(*args)
    assert 1.0 < found["period"] < 5.0
    assert found["energy"] == pytest.approx(VDD * (found["rise_charge"] + found["fall_charge"]), rel=0.02)
    rising, falling = ring_study.switched(rises, edges)
    assert {"s0", "s2", "s4"} <= rising and {"s1", "s3"} <= falling


# context row

def test_the_context_row_is_read_with_its_commit():
    figures, command, commit = ring_study.read_context(REPO / "reports/context.csv")
    assert command == "make context" and len(commit) >= 40
    assert figures["supply"] == [3.3, 1.2]
    assert set(figures) == {key for key, _ in ring_study.CONTEXT_ROWS}


@pytest.mark.parametrize("change, message", [(("# commit: ", "# made: "), "no command or commit"),
                                             (("rise_delay,ps,203.9", "rise_delay,ps,fast"), "not a number"),
                                             (("rise_delay,ps", "rise_delay,ns"), "not ps"),
                                             (("energy,fJ", "energies,fJ"), "no row energy"),
                                             (("hvst_nand2_1,sg13g2_nand2_1", "a,b"), "no heading")])
def test_a_garbled_context_table_fails(tmp_path, change, message):
    path = tmp_path / "context.csv"
    path.write_text((REPO / "reports/context.csv").read_text().replace(*change, 1))
    with pytest.raises(ring_study.StudyError, match=message):
        ring_study.read_context(path)


def test_a_missing_context_table_fails(tmp_path):
    with pytest.raises(ring_study.StudyError, match="cannot read context table"):
        ring_study.read_context(tmp_path / "context.csv")


def test_the_context_row_is_in_no_ratio():
    plain = ring_study.ratios(rings())
    assert set(plain) == {key for key, _, _ in ring_study.RATIOS}
    assert not any("nand" in key or "context" in key for key in plain)


# stops by count

def test_the_run_stops_at_the_seventh_rise_of_the_output():
    until = ring_study.counted("c_en", "c_out", VDD)
    assert until[:2] == ["v(c_en) > 1.65", "v(c_out) > 1.65"]
    until = until[1:]
    assert until.count("v(c_out) > 1.65") == 7 and until.count("v(c_out) < 1.65") == 6
    assert all(a != b for a, b in zip(until, until[1:]))


# loads of the chain and the Liberty walk

@pytest.fixture
def made(cases):
    return schematic.read(cases / "chain/loads.spice", "ring_made")


def test_routing_is_magic_less_the_cells_own(made, monkeypatch):
    monkeypatch.setattr(chain, "tree_nets", lambda topology: ([("c", "I1", ())], [[("c", "Y", ())]]))
    monkeypatch.setattr(chain, "own_on_net", lambda pins, extracted: 0.02e-3 if pins[0][1] == "I1" else 1e-3)
    monkeypatch.setattr(chain, "own_gates", lambda cell, pin, extracted: 4)
    whole, segment, inner = ring_study.loads(made, 4e-15, "C", count=2)

    # the median of the inputs' 21 and 30 fF is the second, less 0.02 fF; the inner nets' 5 fF less 1 fF
    assert segment == pytest.approx(30e-3 - 0.02e-3)
    assert inner == pytest.approx(5e-3 - 1e-3)
    assert whole == pytest.approx((21e-3 + 30e-3) / 2 + 3 * 0.9 * 4e-3 + 3 * 0.45 * 4e-3)


def test_cells_holding_more_than_magic_fail(made, monkeypatch):
    monkeypatch.setattr(chain, "tree_nets", lambda topology: ([("c", "I1", ())], [[("c", "Y", ())]]))
    monkeypatch.setattr(chain, "own_on_net", lambda pins, extracted: 31e-3 if pins[0][1] == "I1" else 1e-3)
    monkeypatch.setattr(chain, "own_gates", lambda cell, pin, extracted: 4)
    with pytest.raises(ring_study.StudyError, match="exceeds Magic's"):
        ring_study.loads(made, 4e-15, "C", count=2)


def test_too_few_gate_nets_fail(made, monkeypatch):
    monkeypatch.setattr(chain, "own_gates", lambda cell, pin, extracted: 5)
    with pytest.raises(ring_study.StudyError, match="too few gate nets"):
        ring_study.loads(made, 4e-15, "C", count=2)
