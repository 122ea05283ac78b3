import itertools
import re
from pathlib import Path

import pytest

from hvst import characterise, corners, ngspice

REPO = Path(__file__).resolve().parents[1]
CORNER = corners.Condition("tt", 3.3, 25, "typ_3p30V_25C")
SLEWS = (0.1, 0.2)
LOADS = (0.01, 0.02)


def points_output(skip=None, extra=""):
    lines = []
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            if (i, j) != skip:
                lines.append(f"point {i} {j} delay {1e-10 * (1 + i + j)} slew 2e-10 charge -5e-14 base -1e-12")
    return "\n".join(lines) + "\n" + extra


# measurements of the arc deck on made-up waveforms

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_and_slew_at_exactly_the_thresholds(tmp_path, edge):
    # the pin crosses half of VDD at 3.5 ns, Y at 3.8 ns, and Y takes 0.3 ns
    # from 20% to 80% (a ramp of 0.5 ns), so the deck must give 0.3 and 0.3 ns
    vdd = CORNER.vdd
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    deck = characterise.arc_deck("hvst_c2_1", CORNER, "/dev/null", ["I1", "I2"], "I1", edge, slews=(0.6,),
                                 loads=(0.01,))
    control = deck[deck.index(".control"):]
    control = re.sub(r"^(alterparam|reset).*\n", "", control, flags=re.M)
    control = re.sub(r"^tran .*$", "tran 1p 10n", control, flags=re.M)
    text = "\n".join([
        "* made-up waveforms for the arc measurements",
        f"VI1 I1 0 PWL(0 {low} 3n {low} 4n {high})",
        f"VY Y 0 PWL(0 {low} 3.55n {low} 4.05n {high})",
        "Vdd VDD 0 3.3", "R1 VDD 0 1k", control])
    folder = ngspice.run_folder(tmp_path / "run")
    path = folder / "arc.sp"
    path.write_text(text)
    found = characterise.read_points(ngspice.run(path, folder), str(path), (0.6,), (0.01,))
    delay, slew, _, _ = found[(0, 0)]
    assert delay == pytest.approx(0.3e-9, abs=1e-13)
    assert slew == pytest.approx(0.3e-9, abs=1e-13)


@pytest.mark.parametrize("first, second", [(0.51, 0.49), (0.49, 0.51)])
def test_slowest_side_state_is_picked_in_either_order(first, second):
    delays = {"settled": 0.3, "index": first, "reverse": second}
    assert characterise.slowest(delays) == ("index" if first > second else "reverse")


def test_equal_side_states_keep_the_first():
    assert characterise.slowest({"reverse": 0.5, "index": 0.5, "settled": 0.5}) == "settled"


@pytest.mark.parametrize("moving, chosen", [(0.5024, "settled"), (0.5026, "index")])
def test_a_moving_side_state_must_be_slower_by_the_margin(moving, chosen):
    assert characterise.slowest({"settled": 0.5, "index": moving, "reverse": 0.4}) == chosen


def test_no_side_state_fails():
    with pytest.raises(characterise.CharacteriseError, match="no side-state history"):
        characterise.slowest({})


def test_side_states_reached_by_moving_the_others_one_by_one():
    names = ["I1", "I2", "I3", "I4"]
    index = characterise.side_sources(names, "I2", "rise", "index", 3.3)
    reverse = characterise.side_sources(names, "I2", "rise", "reverse", 3.3)
    assert index == ["VI1 I1 0 PWL(0 0 1n 0 1.1n 3.3)", "VI3 I3 0 PWL(0 0 1.3n 0 1.4n 3.3)",
                     "VI4 I4 0 PWL(0 0 1.6n 0 1.7n 3.3)"]
    assert reverse[0] == "VI4 I4 0 PWL(0 0 1n 0 1.1n 3.3)"
    assert characterise.switch_time("index", names) == pytest.approx(2.6)
    assert characterise.switch_time("settled", names) == pytest.approx(1.0)
    deck = characterise.arc_deck("hvst_x_1", CORNER, "/x.spice", names, "I2", "rise", "index")
    assert "VI2 I2 0 PWL(0 0 2.6n 0 {2.6n+ramp} 3.3)" in deck and ".nodeset" not in deck


def test_arc_deck_sets_the_side_state_and_the_when():
    deck = characterise.arc_deck("hvst_c3_1", CORNER, "/x/c3.spice", ["I1", "I2", "I3"], "I2", "fall")
    assert "VI1 I1 0 0" in deck and "VI3 I3 0 0" in deck
    assert "VI2 I2 0 PWL(0 3.3 1n 3.3 {1n+ramp} 0)" in deck
    assert ".nodeset v(xdut.x)=0 v(Y)=3.3" in deck
    assert deck.count("reset") == len(characterise.SLEWS) * len(characterise.LOADS)
    assert characterise.when(["I1", "I2", "I3"], "I2", "fall") == "!I1 & !I3"
    assert characterise.when(["I1", "I2", "I3"], "I2", "rise") == "I1 & I3"


# reading the points

def test_points_read_into_delay_slew_and_energy_tables():
    found = characterise.read_points(points_output(), "arc.sp", SLEWS, LOADS)
    delay, slew, energy = characterise.tables(found, "fall", 3.3, SLEWS, LOADS)
    assert delay.values == ((0.1, 0.2), (0.2, 0.3))
    assert slew.values[1][1] == pytest.approx(0.2)
    window = (characterise.stop_time(0.1, 0.01) - characterise.SWITCH_TIME + 0.05) * 1e-9
    assert energy.values[0][0] == pytest.approx((5e-14 - 1e-12 * window) * 3.3 * 1e12)


def test_rising_energy_leaves_out_the_load():
    found = characterise.read_points(points_output(), "arc.sp", SLEWS, LOADS)
    rise = characterise.tables(found, "rise", 3.3, SLEWS, LOADS)[2]
    fall = characterise.tables(found, "fall", 3.3, SLEWS, LOADS)[2]
    assert fall.values[0][1] - rise.values[0][1] == pytest.approx(0.02 * 3.3 * 3.3)


def test_missing_point_fails():
    with pytest.raises(characterise.CharacteriseError, match="1 table points have no measurement, the first at "
                                                                  "slew 0.2 ns and load 0.01 pF"):
        characterise.read_points(points_output(skip=(1, 0)), "arc.sp", SLEWS, LOADS)


@pytest.mark.parametrize("extra, message", [
    ("point 0 0 delay 1e-10 slew 2e-10 charge -5e-14 base -1e-12\n", "stands twice"),
    ("point 1 1 delay failed slew 2e-10 charge -5e-14 base -1e-12\n", "unreadable point"),
])
def test_garbled_point_fails(extra, message):
    text = points_output(skip=(1, 1) if "1 1" in extra else None, extra=extra)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_points(text, "arc.sp", SLEWS, LOADS)


def test_a_measure_that_failed_leaves_its_point_out():
    text = points_output(skip=(0, 1)) + "point 0 1 delay $&delay slew 2e-10 charge -5e-14 base -1e-12\n"
    with pytest.raises(characterise.CharacteriseError, match="unreadable point"):
        characterise.read_points(text, "arc.sp", SLEWS, LOADS)


# capacitance and leakage

def test_capacitance_is_charge_over_swing():
    found = characterise.read_capacitance("capacitance 0 rise -1.65e-14 fall 1.32e-14\ncapacitance 1 rise -3.3e-15 "
                                          "fall 3.3e-15\n", ["I1", "I2"], 3.3, "cap.sp")
    assert found["I1"] == pytest.approx((0.005, 0.004))
    assert found["I2"] == pytest.approx((0.001, 0.001))


def test_missing_capacitance_fails():
    with pytest.raises(characterise.CharacteriseError, match="expected the capacitance of 2 inputs, found 1"):
        characterise.read_capacitance("capacitance 0 rise -1e-14 fall 1e-14\n", ["I1", "I2"], 3.3, "cap.sp")


NINE = [f"I{i}" for i in range(1, 10)]


def test_every_vector_of_a_two_input_cell_and_both_stored_states_of_a_mixed_one():
    states = characterise.leakage_states("hvst_c2_1", ["I1", "I2"])
    assert [(s.when, s.stored, s.weight) for s in states] == [
        ("!I1 & !I2", 0, 1.0), ("!I1 & I2 & !Y", 0, 0.5), ("!I1 & I2 & Y", 1, 0.5),
        ("I1 & !I2 & !Y", 0, 0.5), ("I1 & !I2 & Y", 1, 0.5), ("I1 & I2", 1, 1.0)]
    assert states[1].levels == {"I1": 0, "I2": 1}


@pytest.mark.parametrize("cell", ["hvst_c3_1", "hvst_g3_1"])
def test_every_vector_of_a_three_input_cell(cell):
    states = characterise.leakage_states(cell, ["I1", "I2", "I3"])
    assert len(states) == 2 + 2 * 6
    vectors = {tuple(s.levels.values()) for s in states}
    assert vectors == set(itertools.product((0, 1), repeat=3))
    assert sum(s.weight for s in states) == 8
    for state in states:
        mixed = len(set(state.levels.values())) == 2
        assert state.when.endswith(" & Y" if state.stored else " & !Y") == mixed
        if not mixed:
            assert state.stored == state.levels["I1"]


def test_classes_of_the_multi_input_trigger():
    states = characterise.leakage_states("hvst_gm9_1", NINE)
    assert len(states) == 2 * (2 * 9 - 1)
    assert sum(s.weight for s in states) == 2 ** 9
    seen = set()
    for state in states:
        levels = [state.levels[name] for name in NINE]
        agreeing = sum(level == state.stored for level in levels[:8])
        assert levels[:agreeing] == [state.stored] * agreeing
        weak = levels[8] == state.stored
        seen.add((state.stored, weak, agreeing))
        assert agreeing or weak
    assert seen == {(y, weak, count) for y in (0, 1) for weak in (True, False) for count in range(9)
                    if weak or count}
    fights = [s for s in states if s.levels["I9"] != s.stored]
    assert len(fights) == 16
    assert "!I1 & I2 & I3 & I4 & I5 & I6 & I7 & I8 & I9 & !Y" in [s.when for s in fights]


def test_uniform_classes_name_no_y():
    states = characterise.leakage_states("hvst_gm9_1", NINE)
    assert states[0].when == " & ".join(f"!{name}" for name in NINE) and states[0].weight == 1
    high = [s for s in states if set(s.levels.values()) == {1}]
    assert [(s.when, s.stored) for s in high] == [(" & ".join(NINE), 1)]


def test_leakage_states_of_an_unknown_cell_fail():
    with pytest.raises(characterise.CharacteriseError, match="nokit_c2_1 is not in the cell table"):
        characterise.leakage_states("nokit_c2_1", ["I1", "I2"])


def test_leakage_deck_has_a_copy_and_a_supply_for_each_state():
    states = characterise.leakage_states("hvst_c2_1", ["I1", "I2"])
    deck = characterise.leakage_deck("hvst_c2_1", CORNER, "/x/c2.spice", states, ["I1", "I2"])
    for k, state in enumerate(states):
        assert f"Vdd{k} vdd{k} 0 3.3" in deck
        assert f"X{k} l{k}_I1 l{k}_I2 y{k} vdd{k} VSS hvst_c2_1" in deck
        assert f"v(y{k})={state.stored * 3.3:g}" in deck and f"v(x{k}.x)={(1 - state.stored) * 3.3:g}" in deck
        assert f'echo "leakage {k} power $&leak{k} y $&out{k}"' in deck
    assert "Vl2_I1 l2_I1 0 0" in deck and "Vl2_I2 l2_I2 0 3.3" in deck
    assert deck.count("\nop\n") == 1


def leakage_output(levels, powers=None):
    powers = powers or [1e-12 * (k + 1) for k in range(len(levels))]
    return "".join(f"leakage {k} power {p} y {y}\n" for k, (p, y) in enumerate(zip(powers, levels)))


C2_STATES = characterise.leakage_states("hvst_c2_1", ["I1", "I2"])
C2_HELD = [3.3 * s.stored for s in C2_STATES]


@pytest.mark.parametrize("index, level", [(1, 0.331), (2, 2.969), (0, 3.3), (5, 0.0)])
def test_leakage_that_lost_its_state_fails(index, level):
    levels = list(C2_HELD)
    levels[index] = level
    with pytest.raises(characterise.CharacteriseError, match=f"Y left its stored state in leakage state "
                                                             f"{re.escape(C2_STATES[index].when)} "):
        characterise.read_leakage(leakage_output(levels), C2_STATES, 3.3, "leak.sp")


@pytest.mark.parametrize("index, level", [(1, 0.329), (2, 2.971)])
def test_leakage_within_a_tenth_of_vdd_of_its_state_is_kept(index, level):
    levels = list(C2_HELD)
    levels[index] = level
    assert len(characterise.read_leakage(leakage_output(levels), C2_STATES, 3.3, "leak.sp")) == 6


def test_leakage_in_nanowatts_with_the_weight_of_its_state():
    found = characterise.read_leakage(leakage_output(C2_HELD), C2_STATES, 3.3, "leak.sp")
    assert [s.power for s in found] == pytest.approx([0.001 * (k + 1) for k in range(6)])
    assert [(s.when, s.weight) for s in found] == [(s.when, s.weight) for s in C2_STATES]


def test_missing_leakage_fails():
    text = leakage_output(C2_HELD[:5])
    with pytest.raises(characterise.CharacteriseError, match="expected 6 leakage states, found 5"):
        characterise.read_leakage(text, C2_STATES, 3.3, "leak.sp")


def test_garbled_leakage_fails():
    text = leakage_output(C2_HELD).replace("leakage 3 power 4e-12", "leakage 3 power $&leak3")
    with pytest.raises(characterise.CharacteriseError, match="unreadable leakage"):
        characterise.read_leakage(text, C2_STATES, 3.3, "leak.sp")


# side-state probes

def test_probes_read_both_moving_histories():
    found = characterise.read_probes("probe index delay 3e-10\nprobe reverse delay 3.2e-10\n", "probe.sp")
    assert found == {"index": 3e-10, "reverse": 3.2e-10}


@pytest.mark.parametrize("missing", ["index", "reverse"])
def test_missing_probe_fails(missing):
    text = "".join(f"probe {history} delay 3e-10\n" for history in ("index", "reverse") if history != missing)
    with pytest.raises(characterise.CharacteriseError, match=f"no delay for the side state {missing}$"):
        characterise.read_probes(text, "probe.sp")


@pytest.mark.parametrize("line", ["probe index delay $&delay_index", "probe index delay failed"])
def test_garbled_probe_fails(line):
    with pytest.raises(characterise.CharacteriseError, match="unreadable probe"):
        characterise.read_probes(f"{line}\nprobe reverse delay 3e-10\n", "probe.sp")


# views

def test_areas_are_the_lef_sizes():
    found = characterise.areas(REPO / "lef/hvst.lef")
    assert found["hvst_c2_1"] == pytest.approx(4.32 * 6.72)
    assert set(found) >= {"hvst_tap_1", "hvst_gm9_1"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="is missing"):
        characterise.netlist_of("hvst_c2_1", tmp_path)


def test_unknown_corner_is_refused(capsys):
    assert characterise.main(["--corner", "nokit_corner"]) == 1
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_garbled_capacitance_fails():
    with pytest.raises(characterise.CharacteriseError, match="unreadable capacitance"):
        characterise.read_capacitance("capacitance 0 rise $&rise0 fall 1e-14\n", ["I1"], 3.3, "cap.sp")


# row cells

@pytest.mark.parametrize("edge, trigger, direction", [("rise", "FALL", "RISE"), ("fall", "RISE", "FALL")])
def test_inverting_arc_moves_the_input_the_other_way(edge, trigger, direction):
    deck = characterise.arc_deck("hvst_nand2_1", CORNER, "/x/nand2.spice", ["A", "B"], "A", edge,
                                 sense="negative_unate", side=1)
    start, end = (3.3, 0) if edge == "rise" else (0, 3.3)
    assert f"VA A 0 PWL(0 {start:g} 1n {start:g} {{1n+ramp}} {end:g})" in deck
    assert "VB B 0 3.3" in deck and ".nodeset" not in deck
    assert re.search(rf"^meas tran delay TRIG v\(A\) VAL=1.65 {trigger}=1 TARG v\(Y\) VAL=1.65 {direction}=1$", deck,
                     re.M)


@pytest.mark.parametrize("edge, direction", [("rise", "RISE"), ("fall", "FALL")])
def test_buffer_arc_moves_the_input_its_own_way(edge, direction):
    deck = characterise.arc_deck("hvst_buf_1", CORNER, "/x/buf.spice", ["A"], "A", edge, sense="positive_unate",
                                 side=0)
    assert "XDUT A Y VDD VSS hvst_buf_1" in deck
    assert re.search(rf"TRIG v\(A\) VAL=1.65 {direction}=1 TARG v\(Y\) VAL=1.65 {direction}=1$", deck, re.M)


@pytest.mark.parametrize("function, vectors", [
    ("not", {(0,): 1, (1,): 0}), ("buf", {(0,): 0, (1,): 1}),
    ("nand", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
])
def test_row_functions_give_the_truth_table(function, vectors):
    for vector, level in vectors.items():
        assert characterise.evaluate(function, vector) == level


def test_row_function_text_and_unknown_function():
    assert characterise.function_text("nand", ["A", "B"]) == "!(A & B)"
    assert characterise.function_text("not", ["A"]) == "!A"
    assert characterise.function_text("buf", ["A"]) == "A"
    with pytest.raises(characterise.CharacteriseError, match="no Liberty function for 'nor'"):
        characterise.function_text("nor", ["A", "B"])
    with pytest.raises(characterise.CharacteriseError, match="no truth table for 'nor'"):
        characterise.evaluate("nor", (0, 1))


def test_every_vector_of_the_nand_and_the_one_state_of_the_tie():
    states = characterise.row_states("hvst_nand2_1", ["A", "B"], ["Y"])
    assert [(s.when, s.outputs["Y"]) for s in states] == [("!A & !B", 1), ("!A & B", 1), ("A & !B", 1), ("A & B", 0)]
    tie = characterise.row_states("hvst_tie_1", [], ["HI", "LO"])
    assert [(s.when, s.outputs) for s in tie] == [("", {"HI": 1, "LO": 0})]


def test_row_states_of_a_cell_that_is_no_row_cell_fail():
    with pytest.raises(characterise.CharacteriseError, match="hvst_c2_1 is no row cell"):
        characterise.row_states("hvst_c2_1", ["I1", "I2"], ["Y"])


TIE_STATES = characterise.row_states("hvst_tie_1", [], ["HI", "LO"])


def tie_output(high, low, power="2e-13"):
    return f"leakage 0 power {power}\noutput 0 0 {high}\noutput 0 1 {low}\n"


def test_row_leakage_deck_has_every_output():
    deck = characterise.row_leakage_deck("hvst_tie_1", CORNER, "/x/tie.spice", TIE_STATES, [], ["HI", "LO"])
    assert "X0 o0_HI o0_LO vdd0 VSS hvst_tie_1" in deck
    assert 'echo "output 0 1 $&out0_1"' in deck and ".nodeset" not in deck


@pytest.mark.parametrize("high, low", [(2.969, 0.0), (3.3, 0.331)])
def test_tie_output_off_its_level_fails(high, low):
    with pytest.raises(characterise.CharacteriseError, match="in leakage state alone, not at"):
        characterise.read_row_leakage(tie_output(high, low), TIE_STATES, ["HI", "LO"], 3.3, "tie.sp")


@pytest.mark.parametrize("high, low", [(2.971, 0.0), (3.3, 0.329)])
def test_tie_output_within_a_tenth_of_vdd_is_kept(high, low):
    found = characterise.read_row_leakage(tie_output(high, low), TIE_STATES, ["HI", "LO"], 3.3, "tie.sp")
    assert [(s.when, s.power) for s in found] == [("", pytest.approx(2e-4))]


@pytest.mark.parametrize("text, message", [
    ("output 0 0 3.3\noutput 0 1 0\n", "expected 1 leakage states, found 0"),
    ("leakage 0 power 2e-13\noutput 0 0 3.3\n", "no level of LO"),
    ("leakage 0 power 2e-13\noutput 0 0 3.3\noutput 0 1 $&out0_1\n", "unreadable output level"),
    ("leakage 0 power nan-ish\noutput 0 0 3.3\noutput 0 1 0\n", "unreadable leakage"),
])
def test_missing_or_garbled_row_leakage_fails(text, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_row_leakage(text, TIE_STATES, ["HI", "LO"], 3.3, "tie.sp")


def test_row_jobs_cover_every_pin_and_edge_and_the_tie_has_leakage_only():
    jobs = [job for job in characterise.jobs_of(CORNER) if job.cell in ("hvst_nand2_1", "hvst_tie_1", "hvst_fill_1")]
    assert sorted((job.cell, job.kind, job.pin, job.edge) for job in jobs) == [
        ("hvst_nand2_1", "arc", "A", "fall"), ("hvst_nand2_1", "arc", "A", "rise"),
        ("hvst_nand2_1", "arc", "B", "fall"), ("hvst_nand2_1", "arc", "B", "rise"),
        ("hvst_nand2_1", "capacitance", "", ""), ("hvst_nand2_1", "leakage", "", ""),
        ("hvst_tie_1", "leakage", "", "")]
