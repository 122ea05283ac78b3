import re
from pathlib import Path

import pytest

from hvst import characterise, ngspice, orders

REPO = Path(__file__).resolve().parents[1]
CORNER = orders.Condition("typ_3p30V_25C", "tt", 3.3, 25)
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

def test_points_read_into_tables():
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


def test_leakage_states_and_their_stored_y():
    states = characterise.leakage_states(["I1", "I2", "I3"])
    assert [s[0] for s in states] == ["!I1 & !I2 & !I3", "I1 & I2 & I3", "I1 & !I2 & !I3"]
    assert [s[2] for s in states] == [0, 1, 0]


def test_leakage_that_lost_its_state_fails():
    text = "leakage 0 power 1e-12 y 0\nleakage 1 power 2e-12 y 3.3\nleakage 2 power 1e-12 y 3.3\n"
    with pytest.raises(characterise.CharacteriseError, match="Y left its stored state"):
        characterise.read_leakage(text, ["I1", "I2"], 3.3, "leak.sp")


def test_leakage_in_nanowatts():
    text = "leakage 0 power 1e-12 y 0\nleakage 1 power 2e-12 y 3.3\nleakage 2 power 3e-12 y 0.01\n"
    found = characterise.read_leakage(text, ["I1", "I2"], 3.3, "leak.sp")
    assert [value for _, value in found] == pytest.approx([0.001, 0.002, 0.003])


def test_missing_leakage_fails():
    with pytest.raises(characterise.CharacteriseError, match="expected three leakage states, found 2"):
        characterise.read_leakage("leakage 0 power 1e-12 y 0\nleakage 1 power 1e-12 y 3.3\n", ["I1", "I2"], 3.3, "x")


# views

def test_areas_come_from_the_lef():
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
