import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hvst import corners, kit, liberty, ngspice, report, schematic

BENCH = Path("benches/context.sp")
EXTRACTED = ngspice.EXTRACTED
OUT = Path("reports/context.csv")
FOLDER = Path("build/context")
CONDITION = corners.Condition("tt", 3.3, 25)
FANOUT = 4
PIN = "A"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# bench over estimate for hvst_nand2_1: its delays against its typical Liberty,
# as hvst.fo4 holds hvst_inv_1, and its rising edge's charge against the
# capacitance that the edge charges, as hvst.ring_study holds the rings
CHECKED = "hv"
LIBERTY_BAND = (0.9, 1.1)
CHARGE_BAND = (0.8, 1.6)
COMPARE_SHARE = 0.01


@dataclass(frozen=True)
class Nand:
    prefix: str
    cell: str
    vdd: float
    ports: tuple
    liberty: str


NANDS = (Nand("hv", "hvst_nand2_1", 3.3, ("A", "B", "Y", "VDD", "VSS"), "lib/hvst_typ_3p30V_25C.lib"),
         Nand("lv", "sg13g2_nand2_1", 1.2, ("Y", "A", "B", "VDD", "VSS"), KIT_LIBERTY))
QUANTITIES = ("rise", "fall", "slew_rise", "slew_fall", "charge_rise", "charge_fall", "peak_rise", "peak_fall",
              "load_rise", "load_fall")
COLUMNS = ("figure", "unit", *(nand.cell for nand in NANDS), "ratio")


class ContextError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    """One cell in the bench: delays and input slews in ps, charge drawn from VDD in fC, peak current in uA.

    An edge is named by the output: the rise is the output's rise, after the
    input's fall. The load is that of the four copies in fF, their charge over
    the swing, as the mean of both edges.
    """
    cell: str
    vdd: float
    rise: float
    fall: float
    slew_rise: float
    slew_fall: float
    charge_rise: float
    charge_fall: float
    peak_rise: float
    peak_fall: float
    load: float

    @property
    def energy(self):
        """Energy drawn from VDD per output transition in fJ, the mean of the two edges."""
        return self.vdd * (self.charge_rise + self.charge_fall) / 2


# bench

def liberty_path(nand, pdk_root=None):
    if nand.liberty == KIT_LIBERTY:
        return kit.root(pdk_root=pdk_root) / KIT_LIBERTY
    return Path(nand.liberty)


def deck(extracted=EXTRACTED, bench=BENCH):
    return ngspice.extracted_deck(f"context row: hvst_nand2_1 and sg13g2_nand2_1 at {CONDITION.process}, "
                                  f"{CONDITION.temp} C", CONDITION, [(n.cell, n.ports) for n in NANDS], bench,
                                  ContextError, extracted)


def figures(output, source):
    """Each cell's result from the bench's figure lines, which are in seconds, coulombs and amperes."""
    found = ngspice.figures(output, source)
    missing = [f"{n.prefix}_{q}" for n in NANDS for q in QUANTITIES if f"{n.prefix}_{q}" not in found]
    if missing:
        raise ContextError(f"{source}: no figure {', '.join(missing)}")
    results = {}
    for nand in NANDS:
        value = {q: found[f"{nand.prefix}_{q}"] for q in QUANTITIES}
        if any(value[q] <= 0 for q in ("rise", "fall", "slew_rise", "slew_fall")):
            raise ContextError(f"{source}: {nand.cell} has a delay or slew that is not above zero")

        # the supply's current flows into its positive node, so charge and current drawn are negated
        charge = {edge: -value[f"charge_{edge}"] * 1e15 for edge in ("rise", "fall")}
        peak = {edge: -value[f"peak_{edge}"] * 1e6 for edge in ("rise", "fall")}
        if charge["rise"] <= 0 or peak["rise"] <= 0:
            raise ContextError(f"{source}: {nand.cell} draws no charge from VDD as its output rises")
        load = (abs(value["load_rise"]) + abs(value["load_fall"])) / 2 / nand.vdd * 1e15
        if load <= 0:
            raise ContextError(f"{source}: {nand.cell} charges no load")
        results[nand.prefix] = Result(nand.cell, nand.vdd, value["rise"] * 1e12, value["fall"] * 1e12,
                                      value["slew_rise"] * 1e12, value["slew_fall"] * 1e12, charge["rise"],
                                      charge["fall"], peak["rise"], peak["fall"], load)
    return results


# liberty

def liberty_delays(path, result, pin=PIN, fanout=FANOUT):
    """Rise and fall delays in ps by a cell's Liberty, and fanout times its capacitance of pin in fF.

    The delays are taken at the bench's input slews and at the bench's load.
    """
    if not Path(path).is_file():
        raise ContextError(f"{path} is missing")
    library = liberty.parse(path)
    found = library.get_groups("cell", result.cell)
    if len(found) != 1:
        raise ContextError(f"{path}: {result.cell} stands {len(found)} times, not once")
    inputs = found[0].get_groups("pin", pin)
    try:
        capacitance = float(inputs[0]["capacitance"]) if len(inputs) == 1 else math.nan
    except (KeyError, TypeError, ValueError):
        capacitance = math.nan
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise ContextError(f"{path}: {result.cell} has no capacitance of pin {pin}")
    arcs = [arc for output in found[0].get_groups("pin", "Y") for arc in output.get_groups("timing")
            if str(arc["related_pin"]).strip('"') == pin]
    delays = {}

    # the output rises as the input falls, so cell_rise takes the falling input's slew
    for edge, table_name, slew in (("rise", "cell_rise", result.slew_fall), ("fall", "cell_fall", result.slew_rise)):
        tables = [table for arc in arcs for table in arc.get_groups(table_name)]
        label = f"{path}: {result.cell} {table_name} from {pin}"
        if len(tables) != 1:
            raise ContextError(f"{label} stands {len(tables)} times, not once")
        delays[edge] = liberty.interpolate(liberty.table(tables[0], label), slew * 1e-3, result.load * 1e-3,
                                           label) * 1e3
    return delays, fanout * capacitance * 1e3


def ratio(measured, expected, what):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0 or measured <= 0:
        raise ContextError(f"{what} {measured!r} and {expected!r} are not both above zero")
    return measured / expected


def delay_crosscheck(result, expected, band=LIBERTY_BAND):
    """Each edge's bench delay against its Liberty delay; the problems outside band."""
    problems = []
    for edge in ("rise", "fall"):
        found = ratio(getattr(result, edge), expected[edge], f"{edge} delays")
        print(f"crosscheck {result.cell} {edge} delay: {getattr(result, edge):.1f} ps against {expected[edge]:.1f} "
              f"ps by its Liberty, ratio {found:.3f}")
        if not band[0] <= found <= band[1]:
            problems.append(f"crosscheck: the {edge} delay of {result.cell} is {found:.3f} times its Liberty's, "
                            f"outside {band[0]:g} to {band[1]:g}")
    return problems


def rising_capacitance(netlist, cell, oxide, output="Y", pin=PIN, fanout=FANOUT):
    """The capacitance in fF that the cell's rising output charges in the bench.

    That is Magic's capacitance on the output, and fanout times the sum of
    Magic's capacitance on pin and the gate area on pin times the oxide
    capacitance, as hvst.ring_study counts a net.
    """
    circuit = schematic.read(netlist, cell)
    found = {}
    for device in circuit.devices.values():
        if device.kind == "capacitor":
            for net in set(device.nets):
                found[net] = found.get(net, 0.0) + device.params["value"] * 1e15
        elif device.kind in ("nmos", "pmos"):
            found[device.gate] = found.get(device.gate, 0.0) + device.w * device.l * oxide * 1e15
    for net in (output, pin):
        if net not in found:
            raise ContextError(f"{netlist}: no capacitance on {net} of {cell}")
    return found[output] + fanout * found[pin]


def charge_crosscheck(result, capacitance, edge="rise", band=CHARGE_BAND):
    """The charge of an output edge against capacitance times VDD; the problems outside band."""
    charge = getattr(result, f"charge_{edge}")
    expected = capacitance * result.vdd
    found = charge / expected if expected > 0 and math.isfinite(charge) else math.nan
    print(f"crosscheck {result.cell} {edge} charge: {charge:.2f} fC against {capacitance:.2f} fF times "
          f"{result.vdd:g} V, {expected:.2f} fC, ratio {found:.3f}")
    if band[0] <= found <= band[1]:
        return []
    return [f"crosscheck: the {edge} charge of {result.cell} is {found:.3f} times its capacitance times VDD, "
            f"outside {band[0]:g} to {band[1]:g}"]


# table

ROWS = (("supply", "V", lambda r: r.vdd), ("rise_delay", "ps", lambda r: r.rise),
        ("fall_delay", "ps", lambda r: r.fall), ("energy", "fJ", lambda r: r.energy),
        ("rise_peak", "uA", lambda r: r.peak_rise), ("rise_charge", "fC", lambda r: r.charge_rise),
        ("fall_peak", "uA", lambda r: r.peak_fall), ("fall_charge", "fC", lambda r: r.charge_fall),
        ("input_slew_rise", "ps", lambda r: r.slew_rise), ("input_slew_fall", "ps", lambda r: r.slew_fall),
        ("load", "fF", lambda r: r.load))
ESTIMATES = (("liberty_rise_delay", "ps"), ("liberty_fall_delay", "ps"), ("liberty_load", "fF"),
             ("estimated_rise_charge", "fC"))


def rows(results, estimates):
    """The table, one column a cell, and hvst_nand2_1 over sg13g2_nand2_1 where both are above zero.

    estimates holds, by cell prefix, the figures of ESTIMATES by name; a cell without one leaves it blank.
    """
    def cell(value):
        return "" if value is None else f"{value:.4g}"

    table = [(key, unit, [pick(results[n.prefix]) for n in NANDS]) for key, unit, pick in ROWS]
    table += [(key, unit, [estimates[n.prefix].get(key) for n in NANDS]) for key, unit in ESTIMATES]
    lines = [",".join(COLUMNS)]
    for key, unit, values in table:
        both = key != "supply" and all(v is not None and v > 0 for v in values)
        lines.append(",".join([key, unit, *(cell(v) for v in values), cell(values[0] / values[1]) if both else ""]))
    return lines


def read_table(path):
    """The figures of a context table by row and column; a missing, short or unreadable row fails."""
    text = kit.read_text(path, ContextError, "context table")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ContextError(f"{path}: no heading {','.join(COLUMNS)}")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ContextError(f"{path}: row '{line}' has {len(fields)} fields, not {len(COLUMNS)}")
        values = {}
        for column, field in zip(COLUMNS[2:], fields[2:]):
            if field == "":
                continue
            try:
                values[column] = float(field)
            except ValueError:
                raise ContextError(f"{path}: row {fields[0]}, column {column}: '{field}' is not a number") from None
            if not math.isfinite(values[column]):
                raise ContextError(f"{path}: row {fields[0]}, column {column} is not finite")
        if fields[0] in found:
            raise ContextError(f"{path}: row {fields[0]} stands twice")
        found[fields[0]] = values
    expected = [key for key, _, _ in ROWS] + [key for key, _ in ESTIMATES]
    missing = [key for key in expected if key not in found]
    if missing:
        raise ContextError(f"{path}: no row {', '.join(missing)}")
    return found


def compare(new, committed, share=COMPARE_SHARE, out=sys.stdout):
    return report.compare(new, committed, share, out)


# run

def run(args):
    text = deck(args.extracted)
    folder = ngspice.run_folder(args.folder)
    path = folder / "context.sp"
    path.write_text(text)
    output = ngspice.run(path, folder)
    path.with_suffix(".out").write_text(output)
    results = figures(output, str(path))

    estimates, failures = {}, []
    for nand in NANDS:
        delays, pin_load = liberty_delays(liberty_path(nand), results[nand.prefix])
        estimates[nand.prefix] = {"liberty_rise_delay": delays["rise"], "liberty_fall_delay": delays["fall"],
                                  "liberty_load": pin_load}
        if nand.prefix == CHECKED:
            failures += delay_crosscheck(results[nand.prefix], delays)
            capacitance = rising_capacitance(Path(args.extracted) / f"{nand.cell}.spice", nand.cell,
                                             kit.oxide_capacitance())
            estimates[nand.prefix]["estimated_rise_charge"] = capacitance * nand.vdd
            failures += charge_crosscheck(results[nand.prefix], capacitance)
        else:
            for edge in ("rise", "fall"):
                print(f"context: {nand.cell} {edge} delay {getattr(results[nand.prefix], edge):.1f} ps, "
                      f"{delays[edge]:.1f} ps by the kit's Liberty (not checked)")

    lines = report.stamp("python -m hvst.context", args.command)
    lines.append(f"# {CONDITION.process}, {CONDITION.temp} C; each cell drives {FANOUT} copies of itself on {PIN} "
                 f"after two shaping stages; edges are named by the output; charge and peak current are drawn "
                 f"from the cell's own VDD; context only, nothing is ranked against it")
    lines += rows(results, estimates)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))
    print(f"context: wrote {out}")
    if args.compare:
        failures += compare(read_table(out), read_table(args.compare))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.context")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--compare", help="a committed table to compare the rerun with")
    parser.add_argument("--command", default="python -m hvst.context")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (ContextError, ngspice.NgspiceError, kit.KitError, liberty.LibertyError, schematic.SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
