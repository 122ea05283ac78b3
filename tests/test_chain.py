import re
import shutil
from pathlib import Path

import pytest

from hvst import chain, corners, rings

REPO = Path(__file__).resolve().parents[1]
EXTRACTED = REPO / "build/extracted"
LOADS = chain.Loads(0.12, 0.018, 0.002)
TYPICAL = corners.corner("typ_3p30V_25C")


@pytest.fixture
def extracted():
    if not EXTRACTED.is_dir():
        pytest.fail(f"{EXTRACTED} is missing; run signoff extract signoff/hvst.toml")
    return EXTRACTED


@pytest.fixture
def output(cases):
    return (cases / "chain/output.txt").read_text()


# deck

@pytest.mark.parametrize("topology", ["C", "G", "GM"])
def test_deck_holds_five_segments_and_the_row_cells_on_their_own_supplies(topology, extracted):
    text = chain.deck(topology, TYPICAL, LOADS, extracted)
    cells = sum(len(level) for level in rings.TREES[topology])
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 5 * cells + 3
    for name, node in chain.SUPPLIES.items():
        assert sum(1 for line in instances if line.split()[-3] == node) == (cells if name not in ("nand", "output")
                                                                              else {"nand": 1, "output": 2}[name])
    assert re.search(r"^Xnand VNAND last_y nand_y VNAND VSS hvst_nand2_1$", text, re.M)
    assert "Ctail_y tail_y 0 0.12p" in text


def test_input_rises_falls_and_rises(extracted):
    text = chain.deck("GM", TYPICAL, LOADS, extracted)
    source = next(line for line in text.splitlines() if line.startswith("Vin "))
    words = source.split("PWL(")[1].rstrip(")").split()
    levels = [float(word) for word in words[1::2]]
    assert levels == [0, 0, 3.3, 3.3, 0, 0, 3.3]


def test_a_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="hvst_c3_1.spice is missing"):
        chain.deck("C", TYPICAL, LOADS, tmp_path)


def test_a_port_the_chain_cannot_wire_fails(tmp_path, extracted):
    for path in extracted.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    path = tmp_path / "hvst_g2_1.spice"
    path.write_text(path.read_text().replace(".subckt hvst_g2_1 I1 I2 Y VDD VSS", ".subckt hvst_g2_1 I1 I2 Y EN VDD VSS"))
    with pytest.raises(chain.ChainError, match="leaves port EN of hvst_g2_1 open"):
        chain.deck("GM", TYPICAL, LOADS, tmp_path)


# figures

def test_measured_reads_every_figure(output):
    found = chain.measured(output, "run")
    assert set(found) == set(chain.FIGURES)
    assert found["middle_rise"] == pytest.approx(-5.6e-13)


@pytest.mark.parametrize("change, message", [
    (("chain fall_peak 6.0e-04\n", ""), "no figure fall_peak"),
    (("chain nand_rise -3.7e-13", "chain nand_rise abc"), "unreadable or repeated"),
    (("chain nand_rise -3.7e-13", "chain nand_rise nan"), "unreadable or repeated"),
    (("chain last_rise -2.4e-13\n", "chain last_rise -2.4e-13\nchain last_rise -2.4e-13\n"), "unreadable or repeated"),
    (("chain rise_end 3.22e-08", "chain rise_end 1.22e-08"), "not in order"),
])
def test_a_missing_or_garbled_figure_fails(output, change, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.measured(output.replace(*change), "run")


def test_estimate_counts_the_middle_segment_for_all_but_two(output):
    found = chain.measured(output, "run")
    result = chain.estimate(found, 3.3)

    # 0.24 + 0.37 + 0.04 + 0.62 + 8 x 0.56 pC, and 0.42 + 0.10 + 0.09 + 0.37 + 8 x 0.41 pC
    assert result.rise_charge == pytest.approx(5.75)
    assert result.fall_charge == pytest.approx(4.26)
    assert result.energy == pytest.approx((5.75 + 4.26) * 3.3)
    assert (result.rise_peak, result.fall_peak) == pytest.approx((660.0, 600.0))


def test_a_chain_runs_and_each_edge_draws_its_own_charge(tmp_path, extracted):
    result = chain.run("GM", TYPICAL, LOADS, tmp_path, extracted)
    assert result.rise_charge > 0 and result.fall_charge > 0
    assert abs(result.rise_charge / result.fall_charge - 1) > 0.1
    for name in chain.MEASURED:
        assert result.parts[f"{name}_rise"] + result.parts[f"{name}_fall"] > 0


# own capacitance of the cells

def test_own_capacitance_leaves_out_what_tied_pins_short(cases):
    found = chain.own_capacitance("hvst_made_1", ("I1", "I2", "I3"), cases / "chain")
    assert found["I1"] == pytest.approx(2e-3)
    assert found["I2"] == pytest.approx(0.5e-3)
    assert found["I3"] == pytest.approx(0.25e-3)
    assert found["Y"] == pytest.approx(3.5e-3)
    assert chain.own_capacitance("hvst_made_1", (), cases / "chain")["I1"] == pytest.approx(3e-3)


def test_a_missing_cell_netlist_has_no_own_capacitance(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.own_capacitance("hvst_c3_1", (), tmp_path)


@pytest.mark.parametrize("topology, inputs, inner", [("C", 16, 8), ("G", 16, 8), ("GM", 18, 2)])
def test_tree_nets_of_a_segment(topology, inputs, inner):
    segment, nets = chain.tree_nets(topology)
    assert len(segment) == inputs + 1 and segment[-1][1] == "Y"
    assert len(nets) == inner and all(sorted(pin for _, pin, _ in pins)[-1] == "Y" and len(pins) == 2
                                      for pins in nets)
