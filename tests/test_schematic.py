import re

import pytest

from hvst import schematic


def test_hv_inverter_ports_and_devices(cases):
    cell = schematic.read(cases / "hv_inverter.spice")
    assert cell.name == "hv_inverter"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert list(cell.devices) == ["XMN", "XMP", "XTN", "XTP"]
    assert [d.name for d in cell.mos()] == ["XMN", "XMP"]


def test_hv_mos_nets_and_sizes(cases):
    devices = schematic.read(cases / "hv_inverter.spice").devices
    nmos, pmos = devices["XMN"], devices["XMP"]
    assert nmos.kind == "nmos"
    assert nmos.nets == ("Y", "A", "VSS", "VSS")
    assert (nmos.drain, nmos.gate, nmos.source) == ("Y", "A", "VSS")
    assert nmos.w == pytest.approx(1.0)
    assert nmos.l == pytest.approx(0.45)
    assert pmos.kind == "pmos"
    assert pmos.nets == ("Y", "A", "VDD", "VDD")


def test_continuation_line_joins_its_device(cases):
    pmos = schematic.read(cases / "hv_inverter.spice").devices["XMP"]
    assert pmos.w == pytest.approx(2.0)
    assert pmos.l == pytest.approx(0.4)
    assert pmos.params["ng"] == 1
    assert pmos.params["m"] == 1


def test_ties_nets_and_sizes(cases):
    devices = schematic.read(cases / "hv_inverter.spice").devices
    assert devices["XTN"].kind == "ntap"
    assert devices["XTN"].nets == ("VDD", "VDD")
    assert devices["XTP"].kind == "ptap"
    assert devices["XTP"].nets == ("VSS", "VSS")
    assert devices["XTP"].w == pytest.approx(0.96)
    assert devices["XTP"].l == pytest.approx(0.3)


@pytest.mark.parametrize("text, value", [
    ("1u", 1e-6), ("0.45u", 0.45e-6), ("450n", 450e-9), ("2.2e-6", 2.2e-6),
    ("1meg", 1e6), ("3", 3.0), ("10um", 10e-6), ("1.5K", 1.5e3),
])
def test_number_scale_factors(text, value):
    assert schematic.number(text) == pytest.approx(value)


def test_comments_and_case_are_ignored():
    text = "* title\n.SUBCKT cell A\nXM1 A A A A sg13_hv_nmos W=1u L=0.45u $ inline\n.ENDS cell\n"
    device = schematic.parse(text)["cell"].devices["XM1"]
    assert device.w == pytest.approx(1.0)
    assert device.l == pytest.approx(0.45)


def test_missing_ends_fails(cases):
    path = cases / "missing_ends.spice"
    with pytest.raises(schematic.SchematicError, match="missing_ends has no .ends") as error:
        schematic.read(path)
    assert str(path) in str(error.value)


def test_missing_ends_before_the_next_subckt_fails():
    text = (".subckt first A\nXM1 A A A A sg13_hv_nmos w=1u l=0.45u\n"
            ".subckt second B\nXM2 B B B B sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="first has no .ends"):
        schematic.parse(text, "two.spice")


def test_mos_without_w_fails(cases):
    path = cases / "mos_without_w.spice"
    with pytest.raises(schematic.SchematicError, match="XMN: no w") as error:
        schematic.read(path)
    assert str(path) in str(error.value)


def test_mos_without_l_fails():
    with pytest.raises(schematic.SchematicError, match="XM1: no l"):
        schematic.parse(".subckt cell A\nXM1 A A A A sg13_hv_pmos w=1u\n.ends\n")


def test_mos_without_body_fails():
    with pytest.raises(schematic.SchematicError, match="XM1: a MOS device needs drain, gate, source and body"):
        schematic.parse(".subckt cell A\nXM1 A A A sg13_hv_nmos w=1u l=0.45u\n.ends\n")


def test_parameter_that_is_not_a_number(cases):
    path = cases / "bad_number.spice"
    with pytest.raises(schematic.SchematicError, match="XMN: parameter w=wide is not a number") as error:
        schematic.read(path)
    assert str(path) in str(error.value)


def test_file_that_does_not_exist_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(schematic.SchematicError, match=re.escape(f"{path}: cannot read")):
        schematic.read(path)


def test_file_with_bad_bytes_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe.subckt cell A\n.ends\n")
    with pytest.raises(schematic.SchematicError, match=re.escape(str(path))):
        schematic.read(path)


def test_subckt_not_in_the_file_fails(cases):
    path = cases / "hv_inverter.spice"
    with pytest.raises(schematic.SchematicError, match=re.escape(f"{path}: no .subckt hv_nand")):
        schematic.read(path, "hv_nand")


def test_continuation_line_opening_the_file():
    with pytest.raises(schematic.SchematicError, match="cell.spice: a continuation line opens the file"):
        schematic.parse("+ w=1u\n.subckt cell A\n.ends\n", "cell.spice")


def test_parasitic_capacitor_and_resistor_are_read():
    cells = schematic.parse(".subckt a x y\nCw0 x y 2.0845e-16\nR1 x y 12.5\n.ends\n", "extracted")
    capacitor, resistor = cells["a"].devices["Cw0"], cells["a"].devices["R1"]
    assert (capacitor.kind, capacitor.nets, capacitor.params["value"]) == ("capacitor", ("x", "y"), 2.0845e-16)
    assert (resistor.kind, resistor.params["value"]) == ("resistor", 12.5)
    assert cells["a"].mos() == []


def test_device_named_twice_is_refused():
    text = ".subckt a d g s b\nXM1 d g s b sg13_hv_nmos w=1u l=0.45u\nXM1 d g s b sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    with pytest.raises(schematic.SchematicError, match="names XM1 twice"):
        schematic.parse(text, "twice.spice")


def test_capacitor_value_that_is_not_a_number_is_refused():
    with pytest.raises(schematic.SchematicError, match="Cw0: value"):
        schematic.parse(".subckt a x y\nCw0 x y big\n.ends\n", "bad.spice")
