import pytest

from hvst import cut

SEGMENTS = {"S": (("s_i1", "s_i2"), "s_out")}
TIES = ("hi", "lo")


@pytest.fixture
def block(cases):
    return cut.read(cases / "segments/block.spice")


@pytest.fixture
def result(block):
    return cut.split_open(block, SEGMENTS, ties=TIES)


def names(devices):
    return sorted(device.name for device in devices)


def test_the_open_segment_takes_its_load_and_grounds_its_coupling(result):
    part = result.rings["S"]
    assert names(part.devices) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert names(part.capacitors) == ["C0", "C1", "C2", "C3", "C5"]
    assert [capacitor.name for capacitor, _ in part.grounded] == ["C4"]
    assert part.coupling(None) == pytest.approx(0.1e-15)
    assert names(result.rest) == ["C6", "C7", "X6", "X7", "X8"]
    assert cut.balance(result) == []


@pytest.mark.parametrize("count, output", [(2, "a_50_10#"), (4, "a_60_10#")])
def test_own_output_stands_behind_exactly_the_segments_transistors(result, count, output):
    part = result.rings["S"]
    assert cut.own_output(part, count, set(result.stops)) == output
    assert len(part.own) == count
    assert output in part.driven and "s_i1" not in part.driven


@pytest.mark.parametrize("count", [1, 3, 5])
def test_no_net_behind_the_count_fails(result, count):
    with pytest.raises(cut.CutError, match="0 nets part"):
        cut.own_output(result.rings["S"], count, set(result.stops))


def test_the_segment_alone_draws_from_its_own_supply(result):
    cut.own_output(result.rings["S"], 2, set(result.stops))
    text, renamed = cut.open_text(result, "S", "block.spice")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}
    assert ".subckt open_S s_i1 s_i2 segment_y s_out VDD VSS VDD_SEGMENT hi" in text
    assert lines["X0"][:4] == ["X0", "segment_y", "s_i1", "VDD_SEGMENT"]
    assert lines["X2"][3:5] == ["VDD", "VDD"]
    assert lines["C0"][:3] == ["C0", "segment_y", "VDD_SEGMENT"]
    assert lines["C1"][2] == "VDD" and lines["C2"][2] == "VDD"
    assert lines["C4"][:3] == ["C4", "segment_y", "0"]
    assert renamed["a_50_10#"] == "segment_y"


def test_text_before_the_own_output_fails(result):
    with pytest.raises(cut.CutError, match="not found yet"):
        cut.open_text(result, "S", "block.spice")


@pytest.mark.parametrize("segments, message", [
    ({"S": (("s_i1", "s_i2"), "lo")}, "is a supply or a tie output"),
    ({"S": (("s_i1", "s_i9"), "s_out")}, "no input net s_i9"),
    ({"S": ((), "s_out")}, "has no input"),
    ({"S": (("s_i1",), "a_400_20#")}, "not connected")])
def test_wrong_ends_fail(block, segments, message):
    with pytest.raises(cut.CutError, match=message):
        cut.split_open(block, segments, ties=TIES)


def test_two_segments_on_one_net_fail(block):
    with pytest.raises(cut.CutError, match="touches net"):
        cut.split_open(block, {"S": (("s_i1",), "s_out"), "T": (("s_i2",), "s_out")}, ties=TIES)


def test_a_missing_tie_net_fails(block):
    with pytest.raises(cut.CutError, match="no net tie"):
        cut.split_open(block, SEGMENTS, ties=("tie",))
