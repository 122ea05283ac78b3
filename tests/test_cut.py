import pytest

from hvst import cut, schematic

RINGS = {"C": ("c_en", "c_out"), "G": ("g_en", "g_out"), "GM": ("gm_en", "gm_out")}
TIES = ("hi", "lo")


@pytest.fixture
def block(cases):
    return cut.read(cases / "rings/block.spice")


def names(devices):
    return sorted(device.name for device in devices)


def test_each_ring_takes_its_devices_and_capacitors(block):
    result = cut.split(block, RINGS, ties=TIES)
    ring_c, ring_g, ring_gm = (result.rings[name] for name in ("C", "G", "GM"))
    assert names(ring_c.devices) == ["X0", "X1", "X2", "X3", "X4"]
    assert names(ring_g.devices) == ["X5", "X6", "X7", "X8"]
    assert names(ring_gm.devices) == ["X10", "X11", "X12", "X13", "X9"]
    assert names(ring_c.capacitors) == ["C0", "C1", "C12", "C2"]
    assert names(ring_g.capacitors) == ["C6"]
    assert names(ring_gm.capacitors) == ["C11", "C7"]
    assert names(result.rest) == ["C10", "C8", "C9", "X14", "X15", "X16"]
    assert names(result.shared) == ["C3", "C4"]


def test_coupling_is_grounded_and_summed_per_ring(block):
    result = cut.split(block, RINGS, ties=TIES)
    assert cut.other_rings(result.rings["C"]) == pytest.approx(0.7e-15)
    assert cut.other_rings(result.rings["G"]) == pytest.approx(0.3e-15)
    assert cut.other_rings(result.rings["GM"]) == pytest.approx(0.4e-15)
    assert result.rings["G"].coupling(None) == pytest.approx(0.2e-15)
    assert result.rings["C"].coupling("GM") == pytest.approx(0.4e-15)


def test_cuts_and_rest_add_up_to_the_block(block):
    result = cut.split(block, RINGS, ties=TIES)
    assert cut.balance(result) == []
    own = [d for ring in result.rings.values() for d in ring.devices + ring.capacitors]
    to_rest = [c for ring in result.rings.values() for c, other in ring.grounded if other is None]
    assert len(own) + len(to_rest) + len(result.shared) + len(result.rest) == len(block.devices) == 30
    capacitance = sum(d.params["value"] for d in own + to_rest + result.shared + result.rest
                      if d.kind == "capacitor")
    assert capacitance == pytest.approx(sum(d.params["value"] for d in block.devices.values()
                                            if d.kind == "capacitor"))


def test_balance_sees_a_lost_device(block):
    result = cut.split(block, RINGS, ties=TIES)
    result.rest = [device for device in result.rest if device.name != "C8"]
    problems = cut.balance(result)
    assert len(problems) == 2
    assert "missing C8" in problems[0] and "the block 30" in problems[0]
    assert "the block 10.6200 fF" in problems[1]


def test_a_ring_touching_another_rings_net_fails(cases):
    with pytest.raises(cut.CutError, match="touches net"):
        cut.split(cut.read(cases / "rings/touching.spice"), RINGS, ties=TIES)


def test_without_the_tie_outputs_as_stops_the_rings_touch(block):
    with pytest.raises(cut.CutError, match="touches net"):
        cut.split(block, RINGS)


@pytest.mark.parametrize("rings, message", [({"C": ("c_en", "g_out")}, "not connected"),
                                            ({"C": ("c_enable", "c_out")}, "no enable net c_enable"),
                                            ({"C": ("VDD", "c_out")}, "is a supply")])
def test_wrong_ends_fail(block, rings, message):
    with pytest.raises(cut.CutError, match=message):
        cut.split(block, rings, ties=TIES)


def test_a_missing_stop_net_fails(block):
    with pytest.raises(cut.CutError, match="no net sub"):
        cut.split(block, RINGS, supplies=("VDD", "VSS", "sub"), ties=TIES)


@pytest.mark.parametrize("case, message", [("missing.spice", "cannot read"), ("garbled.spice", "garbled"),
                                           ("truncated.spice", "has no .ends")])
def test_a_missing_or_garbled_extraction_fails(cases, case, message):
    with pytest.raises(cut.CutError, match=message):
        cut.read(cases / "rings" / case)


def test_written_cut_is_a_subcircuit_with_coupling_to_ground(block, tmp_path):
    result = cut.split(block, RINGS, ties=TIES)
    renamed = cut.write(result, tmp_path, "block.spice")
    assert cut.ports(result, "C") == ["c_en", "c_out", "VDD", "VSS", "hi"]
    assert cut.ports(result, "GM") == ["gm_en", "gm_out", "VDD", "VSS", "lo"]
    circuit = schematic.read(tmp_path / "ring_C.spice", "ring_C")
    assert circuit.ports == ["c_en", "c_out", "VDD", "VSS", "hi"]
    assert len(circuit.mos()) == 5
    assert {d.kind for d in circuit.mos()} == {"nmos", "pmos"}
    grounded = [d for d in circuit.devices.values() if d.kind == "capacitor" and "0" in d.nets]
    assert names(grounded) == ["C3", "C4"]
    inner = renamed["C"]["a_10_20#"]
    assert inner == "n1" and circuit.devices["X0"].nets == (inner, "c_en", "VDD", "VDD")
    assert circuit.devices["X0"].w == 2.0 and circuit.devices["X0"].l == 0.45
    assert "* net n1 a_10_20#" in (tmp_path / "ring_C.spice").read_text()


@pytest.mark.parametrize("setting", ["", " pre_layout=1"])
def test_an_extraction_in_pre_layout_terms_fails(cases, tmp_path, setting):
    path = tmp_path / "block.spice"
    path.write_text((cases / "rings/block.spice").read_text().replace(" pre_layout=0", setting, 1))
    with pytest.raises(cut.CutError, match="X0 has no pre_layout=0"):
        cut.read(path)
