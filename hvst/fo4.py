import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hvst import corners, kit, liberty, ngspice, report

BENCH = Path("benches/fo4.sp")
EXTRACTED = ngspice.EXTRACTED
TYPICAL = Path("lib/hvst_typ_3p30V_25C.lib")
OUT = Path("reports/fo4.csv")
FOLDER = Path("build/fo4")
CONDITION = corners.Condition("tt", 3.3, 25)
FANOUT = 4
# the project's inverter against its own typical Liberty
LIMIT = 0.10


@dataclass(frozen=True)
class Inverter:
    prefix: str
    cell: str
    vdd: float
    ports: tuple


INVERTERS = (Inverter("hv", "hvst_inv_1", 3.3, ("A", "Y", "VDD", "VSS")),
             Inverter("lv", "sg13g2_inv_1", 1.2, ("Y", "A", "VDD", "VSS")))
QUANTITIES = ("fall", "rise", "slew_rise", "slew_fall", "charge_fall", "charge_rise")


class Fo4Error(Exception):
    pass


@dataclass(frozen=True)
class Result:
    """Delays and slews in ns and the input capacitance in fF of one inverter in the bench."""
    cell: str
    vdd: float
    rise: float
    fall: float
    slew_rise: float
    slew_fall: float
    capacitance_rise: float
    capacitance_fall: float

    @property
    def fo4(self):
        return (self.rise + self.fall) / 2

    @property
    def capacitance(self):
        return (self.capacitance_rise + self.capacitance_fall) / 2


def deck(extracted=EXTRACTED, bench=BENCH):
    return ngspice.extracted_deck(f"FO4 of hvst_inv_1 and sg13g2_inv_1 at {CONDITION.process}, {CONDITION.temp} C",
                                  CONDITION, [(i.cell, i.ports) for i in INVERTERS], bench, Fo4Error, extracted)


def figures(output, source):
    found = ngspice.figures(output, source)
    missing = [f"{i.prefix}_{q}" for i in INVERTERS for q in QUANTITIES if f"{i.prefix}_{q}" not in found]
    if missing:
        raise Fo4Error(f"{source}: no figure {', '.join(missing)}")
    results = {}
    for inverter in INVERTERS:
        value = {q: found[f"{inverter.prefix}_{q}"] for q in QUANTITIES}
        delays = [value[q] for q in ("rise", "fall", "slew_rise", "slew_fall")]
        if any(v <= 0 for v in delays):
            raise Fo4Error(f"{source}: {inverter.cell} has a delay or slew that is not above zero")
        results[inverter.prefix] = Result(
            inverter.cell, inverter.vdd, value["rise"] * 1e9, value["fall"] * 1e9, value["slew_rise"] * 1e9,
            value["slew_fall"] * 1e9, abs(value["charge_rise"]) / inverter.vdd * 1e15,
            abs(value["charge_fall"]) / inverter.vdd * 1e15)
    return results


def liberty_fo4(path, result):
    """The FO4 delay of hvst_inv_1 by its Liberty, at the bench's input slews and its load of four inputs."""
    if not Path(path).is_file():
        raise Fo4Error(f"{path} is missing (run make lib)")
    library = liberty.parse(path)
    found = library.get_groups("cell", result.cell)
    if len(found) != 1:
        raise Fo4Error(f"{path}: {result.cell} stands {len(found)} times, not once")
    arcs = [arc for pin in found[0].get_groups("pin", "Y") for arc in pin.get_groups("timing")]
    load = FANOUT * result.capacitance * 1e-3
    delays = []
    # Y rises as A falls, so cell_rise takes the falling input's slew
    for edge, slew in (("cell_rise", result.slew_fall), ("cell_fall", result.slew_rise)):
        tables = [table for arc in arcs for table in arc.get_groups(edge)]
        label = f"{path}: {result.cell} {edge}"
        if len(tables) != 1:
            raise Fo4Error(f"{label} stands {len(tables)} times, not once")
        delays.append(liberty.interpolate(liberty.table(tables[0], label), slew, load, label))
    return sum(delays) / len(delays), load


def deviation(bench, table):
    """The bench's figure against the table's, as a share of the table's."""
    if not (math.isfinite(bench) and math.isfinite(table)) or table <= 0 or bench <= 0:
        raise Fo4Error(f"FO4 delays {bench!r} and {table!r} are not both above zero")
    return (bench - table) / table


def agrees(bench, table, limit=LIMIT):
    return abs(deviation(bench, table)) <= limit


def rows(results, table_fo4, load):
    hv, lv = results["hv"], results["lv"]
    share = deviation(hv.fo4, table_fo4)
    return [
        "quantity,hvst_inv_1,sg13g2_inv_1,ratio",
        f"supply_V,{hv.vdd:g},{lv.vdd:g},",
        f"fo4_ps,{hv.fo4 * 1e3:.1f},{lv.fo4 * 1e3:.1f},{hv.fo4 / lv.fo4:.2f}",
        f"rise_ps,{hv.rise * 1e3:.1f},{lv.rise * 1e3:.1f},{hv.rise / lv.rise:.2f}",
        f"fall_ps,{hv.fall * 1e3:.1f},{lv.fall * 1e3:.1f},{hv.fall / lv.fall:.2f}",
        f"input_fF,{hv.capacitance:.2f},{lv.capacitance:.2f},{hv.capacitance / lv.capacitance:.2f}",
        f"liberty_fo4_ps,{table_fo4 * 1e3:.1f},,",
        f"liberty_load_fF,{load * 1e3:.2f},,",
        f"bench_against_liberty_pct,{share * 100:.1f},,",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.fo4")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--command", default="python -m hvst.fo4")
    args = parser.parse_args(argv)
    try:
        text = deck()
        folder = ngspice.run_folder(FOLDER)
        path = folder / "fo4.sp"
        path.write_text(text)
        output = ngspice.run(path, folder)
        path.with_suffix(".out").write_text(output)
        results = figures(output, str(path))
        table_fo4, load = liberty_fo4(TYPICAL, results["hv"])
        lines = report.stamp("python -m hvst.fo4", args.command)
        lines.append(f"# {CONDITION.process}, {CONDITION.temp} C; each inverter drives four copies of itself "
                     f"after two shaping stages; ratios are hvst_inv_1 over sg13g2_inv_1")
        lines += rows(results, table_fo4, load)
    except (Fo4Error, ngspice.NgspiceError, kit.KitError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:]))
    share = deviation(results["hv"].fo4, table_fo4)
    if not agrees(results["hv"].fo4, table_fo4):
        print(f"error: the bench's FO4 delay of hvst_inv_1 is {share * 100:+.1f}% from its typical Liberty, "
              f"past {LIMIT * 100:g}%", file=sys.stderr)
        return 1
    print(f"fo4: hvst_inv_1 within {LIMIT * 100:g}% of its typical Liberty ({share * 100:+.1f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
