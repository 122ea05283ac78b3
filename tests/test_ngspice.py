import pytest

from hvst import kit, ngspice


def test_run_folder_spiceinit_is_the_kits_with_one_thread(tmp_path):
    folder = ngspice.run_folder(tmp_path / "worker0")
    text = (folder / ".spiceinit").read_text()
    original = kit.spiceinit().read_text()
    assert text.startswith(original.rstrip("\n"))
    assert text.splitlines()[-1] == "set num_threads=1"
    assert "osdi" in text


def test_run_folder_without_the_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        ngspice.run_folder(tmp_path / "worker0", pdk_root=tmp_path / "none")


def test_run_refuses_a_folder_without_spiceinit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="no .spiceinit"):
        ngspice.run(deck, tmp_path)


def test_run_reports_a_failed_deck(tmp_path):
    folder = ngspice.run_folder(tmp_path / "worker0")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nXU1 a 0 nosuchsubckt\n.op\n.end\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, folder)


def test_run_one_hv_device(tmp_path):
    folder = ngspice.run_folder(tmp_path / "worker0")
    models = kit.root() / "libs.tech/ngspice/models/cornerMOShv.lib"
    deck = tmp_path / "id.sp"
    deck.write_text(
        "* drain current of one sg13_hv_nmos\n"
        f".lib {models} mos_tt\n"
        "Vd d 0 3.3\nVg g 0 3.3\n"
        "XM1 d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n"
        ".control\nop\nlet id = -i(Vd)\necho \"id = $&id\"\n.endc\n.end\n")
    out = ngspice.run(deck, folder)
    value = float(next(line for line in out.splitlines() if line.startswith("id = ")).split("=")[1])
    assert 50e-6 < value < 2e-3


def test_figures_read_back_by_name():
    found = ngspice.figures("noise\nfigure hv_rise 1.5E-10\n figure lv_fall -2e-3 \nfigure bad line x\n", "b")
    assert found == {"hv_rise": 1.5e-10, "lv_fall": -2e-3}


@pytest.mark.parametrize("value", ["$&hv_rise", "nan", "inf", "1.5e-10x"])
def test_garbled_figure_fails(value):
    with pytest.raises(ngspice.NgspiceError, match=f"b: unreadable figure 'figure hv_rise"):
        ngspice.figures(f"figure hv_rise {value}\n", "b")


def test_ports_in_netlist_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.SUBCKT other A Y\n.ends\n.subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    assert ngspice.ports(path, "sg13g2_nand2_1") == ("Y", "A", "B", "VDD", "VSS")
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit hvst_nand2_1"):
        ngspice.ports(path, "hvst_nand2_1")
    with pytest.raises(ngspice.NgspiceError, match="cannot read netlist"):
        ngspice.ports(tmp_path / "none.spice", "hvst_nand2_1")
