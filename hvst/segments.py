import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hvst import corners, cut, kit, ngspice, report, rings, schematic, supply

EXTRACTION = Path("build/rings/rings.spice")
FOLDER = Path("build/segments")
REPORT = Path("reports/segments.csv")
PLOT = Path("doc/segments_supply.png")
RING_TABLE = Path("reports/ring_table.csv")
ORDERS = Path("reports/orders.csv")
TIES = ("hi", "lo")
NAMES = tuple(rings.TREES)
CONDITIONS = ("tt", "ss")
EDGES = ("rise", "fall")

SPACINGS = (0.2, 1.0)
EDGE = 0.1
STEP = 0.02
START = 1.0
SETTLE = 10.0
RAIL_SHARE = 0.1
ORDER_NAMES = ("together", "in_first", "in_last")

# the fight flows from IN's edge to the last input of its cell at the order
# bench's static current; its charge must come within the band
FIGHT_BAND = (0.8, 1.25)

# the ring's share of a segment also carries a tenth of the NAND, inverter and
# buffer, and its inputs come from a cell with sixteen inputs of load rather
# than from 100 ps ramps; both add to the ring's figure
RING_BAND = (0.7, 1.3)
COMPARE_SHARE = 0.01
COLUMNS = ("topology", "corner", "order", "spacing_ns", "edge", "delay_ns", "charge_pC", "peak_uA")
FIGURES = ("delay_ns", "charge_pC", "peak_uA")

# the plot stays below 100 kB
PLOT_SIZE = (7.0, 4.2)
PLOT_DPI = 90


class SegmentError(Exception):
    pass


@dataclass(frozen=True)
class Phase:
    """All inputs of a segment move to one level, each at its own time in ns."""
    order: str
    spacing: float
    edge: str
    start: float
    times: tuple

    @property
    def last(self):
        return max(self.times)

    @property
    def end(self):
        return self.last + EDGE + SETTLE


@dataclass(frozen=True)
class Layout:
    """The open segment of one topology: its inputs in signal order, its end net and its own transistors."""
    topology: str
    inputs: tuple
    end: str
    transistors: int


# orders

def in_signals(block):
    """Numbers (from 1) of the signals on the IN pins of the GM cells of the open GM segment."""
    spread = next(part for part, _ in block.open_segments if part.topology == "GM")
    found = []
    for instance in spread.instances:
        for pin, partner in rings.JOINED.get(instance.cell, {}).items():
            net = instance.pins[pin]
            if net != instance.pins[partner] or net not in spread.signals:
                raise SegmentError(f"{instance.name}: {pin} is not on a signal of its own {partner}")
            found.append(spread.signals.index(net) + 1)
    if not found:
        raise SegmentError("the open GM segment has no cell whose IN takes a signal")
    return tuple(found)


def order(name, count, first):
    """Signal numbers in order of arrival: IN's signals first or last, the others in number order."""
    others = tuple(k for k in range(1, count + 1) if k not in first)
    if name == "in_first":
        return tuple(first) + others
    if name == "in_last":
        return others + tuple(first)
    raise SegmentError(f"unknown order {name}")


def phases(group, count, first):
    """The phases of one run: together, or IN first and IN last at one spacing, each rising and then falling."""
    found, time = [], START
    plans = [("together", 0.0)] if group == "together" else [(name, group) for name in ORDER_NAMES[1:]]
    for name, spacing in plans:
        arrival = {k: 0 for k in range(1, count + 1)}
        if name != "together":
            arrival = {signal: position for position, signal in enumerate(order(name, count, first))}
        for edge in EDGES:
            times = tuple(time + arrival[k] * spacing for k in range(1, count + 1))
            phase = Phase(name, spacing, edge, time, times)
            found.append(phase)
            time = phase.end
    return found


def fight_time(phase, cells):
    """Time in ns that the fight flows: for each cell whose IN leads, from IN's edge to its cell's last input."""
    total = 0.0
    for signals, in_signal in cells:
        own = [phase.times[k - 1] for k in signals]
        if phase.times[in_signal - 1] < min(phase.times[k - 1] for k in signals if k != in_signal):
            total += max(own) - phase.times[in_signal - 1]
    return total


def gm_cells(block):
    """Signal numbers of each GM cell of the open GM segment, with the number of the signal on its IN."""
    spread = next(part for part, _ in block.open_segments if part.topology == "GM")
    found = []
    for instance in spread.instances:
        if instance.cell not in rings.JOINED:
            continue
        signals = tuple(sorted(spread.signals.index(net) + 1 for net in set(instance.pins.values())
                               if net in spread.signals))
        pin = next(iter(rings.JOINED[instance.cell]))
        found.append((signals, spread.signals.index(instance.pins[pin]) + 1))
    return found


# decks

def pwl(name, phases, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for phase in phases:
        after = vdd if phase.edge == "rise" else 0.0
        time = phase.times[int(name) - 1]
        points += [(time, level), (time + EDGE, after)]
        level = after
    return " ".join(f"{time:.4f}n {value:g}" for time, value in points)


def deck(layout, netlist, ports, condition, run_phases):
    """A run of one open segment: its own supply is the deck's VDD, and the rest of the cut has its own."""
    top = {cut.OWN_SUPPLY: "VDD", "VDD": "VDD_REST", "hi": "VDD_REST", "lo": "VSS", cut.OWN_OUTPUT: "y"}
    nets = [top.get(port, port) for port in ports]
    sources = [f"Vrest VDD_REST 0 {condition.vdd:g}"]
    sources += [f"Vin{k} {net} 0 PWL({pwl(k, run_phases, condition.vdd)})"
                for k, net in enumerate(layout.inputs, start=1)]
    stop = run_phases[-1].end + START
    return supply.deck(f"open segment {layout.topology} at {condition.name}", netlist,
                       ("XOPEN", f"open_{layout.topology}"), nets, condition, sources, stop, STEP,
                       ["segment.txt", "v(y)", "i(Vdd)"])


# figures

def judge(phase, times, out, vdd, label):
    """Delay in ns from the last input's middle to the output's; the output must hold until the last input moves."""
    rising = phase.edge == "rise"
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    before = [v for t, v in zip(times, out) if phase.start <= t <= phase.last]
    if not before or max(abs(v - old) for v in before) > RAIL_SHARE * vdd:
        raise SegmentError(f"{label}: the output leaves {old:g} V by more than {100 * RAIL_SHARE:g}% of VDD "
                           f"before the last input moves")
    passed = supply.crossings(times, out, vdd / 2, rising, phase.last)
    back = supply.crossings(times, out, vdd / 2, not rising, phase.last)
    passed = [t for t in passed if t <= phase.end]
    back = [t for t in back if t <= phase.end]
    if len(passed) != 1 or back:
        raise SegmentError(f"{label}: the output crosses {vdd / 2:g} V {len(passed)} times {phase.edge} and "
                           f"{len(back)} times back, not once, by {phase.end:.3f} ns")
    settled = [v for t, v in zip(times, out) if phase.end - EDGE <= t <= phase.end]
    if not settled or max(abs(v - new) for v in settled) > RAIL_SHARE * vdd:
        raise SegmentError(f"{label}: the output is not within {100 * RAIL_SHARE:g}% of {new:g} V at "
                           f"{phase.end:.3f} ns")
    return passed[0] - (phase.last + EDGE / 2)


def phase_figures(phase, times, out, current, vdd, label):
    delay = judge(phase, times, out, vdd, label)
    return {"delay_ns": delay, "charge_pC": supply.charge(times, current, phase.start, phase.end),
            "peak_uA": supply.peak(times, current, phase.start, phase.end) * 1e6}


# tables

def key(row):
    return (row["topology"], row["corner"], row["order"], f"{float(row['spacing_ns']):g}", row["edge"])


def table_lines(rows, command, conditions):
    lines = report.stamp("python -m hvst.segments", command)
    lines.append(f"# conditions {', '.join(c.name for c in conditions)}; 100 ps input edges; steps of "
                 f"{STEP * 1000:g} ps; delay from the last input's middle to the segment output's; charge and peak "
                 f"of the segment's own supply from the first input to {SETTLE:g} ns after the last")
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join([row["topology"], row["corner"], row["order"], f"{row['spacing_ns']:g}", row["edge"],
                               f"{row['delay_ns']:.5f}", f"{row['charge_pC']:.5f}", f"{row['peak_uA']:.2f}"]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """The rows of a segment table by topology, corner, order, spacing and edge; a garbled row fails."""
    text = kit.read_text(path, SegmentError, "segment table")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise SegmentError(f"{path}: no heading {','.join(COLUMNS)}")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SegmentError(f"{path}: row '{line}' has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for column in ("spacing_ns",) + FIGURES:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise SegmentError(f"{path}: row '{line}': {column} '{row[column]}' is not a number") from None
            if not math.isfinite(row[column]):
                raise SegmentError(f"{path}: row '{line}': {column} is not finite")
        if key(row) in found:
            raise SegmentError(f"{path}: row {' '.join(key(row))} stands twice")
        found[key(row)] = row
    if not found:
        raise SegmentError(f"{path}: no rows")
    return found


def compare(new, committed, share=COMPARE_SHARE, out=None):
    return report.compare(new, committed, share, out or sys.stdout, FIGURES, " ".join)


# cross-checks

def within(ratio, band):
    return band[0] <= ratio <= band[1]


def crosscheck(label, measured, expected, band, unit, detail=""):
    """A printed comparison and the problem, if measured over expected is outside band."""
    ratio = measured / expected if expected else math.inf
    print(f"crosscheck {label}: {measured:.4g} {unit} against {expected:.4g} {unit}{detail}, ratio {ratio:.3f}")
    if expected > 0 and within(ratio, band):
        return []
    return [f"crosscheck: {label} is {measured:.4g} {unit}, outside {band[0]:g} to {band[1]:g} times "
            f"{expected:.4g} {unit}{detail}"]


def read_ring_charges(path):
    """The ring table's charge per edge in pC, by topology and edge."""
    if not Path(path).is_file():
        raise SegmentError(f"{path} does not exist: the ring study (make study) writes it, and the charge with "
                           f"all inputs together cannot be checked against the rings without it")
    text = kit.read_text(path, SegmentError, "ring table")
    lines = [line.split(",") for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0][:2] != ["figure", "unit"] or any(name not in lines[0] for name in NAMES):
        raise SegmentError(f"{path}: no heading with figure, unit and the columns {', '.join(NAMES)}")
    columns = {name: lines[0].index(name) for name in NAMES}
    rows = {fields[0]: fields for fields in lines[1:]}
    found = {}
    for edge in EDGES:
        fields = rows.get(f"{edge}_charge")
        if fields is None or len(fields) != len(lines[0]) or fields[1] != "pC":
            raise SegmentError(f"{path}: no row {edge}_charge in pC")
        for name, column in columns.items():
            try:
                value = float(fields[column])
            except ValueError:
                raise SegmentError(f"{path}: {edge}_charge of {name}: '{fields[column]}' is not a number") from None
            if not math.isfinite(value):
                raise SegmentError(f"{path}: {edge}_charge of {name} is not finite")
            found[(name, edge)] = value
    return found


def ring_crosscheck(rows, charges, corner, segments=rings.SEGMENTS, band=RING_BAND):
    """The charge of each segment with all inputs together against the ring's charge per edge over its segments.

    An edge of the ring's output is named as in the ring table; in that
    half-period every segment moves the same way as the output.
    """
    problems = []
    for name in NAMES:
        for edge in EDGES:
            row = rows.get((name, corner, "together", "0", edge))
            if row is None:
                problems.append(f"crosscheck: no row of segment {name} together {edge} at {corner}")
                continue
            share = charges[(name, edge)] / segments
            problems += crosscheck(f"segment {name} {edge} charge together", row["charge_pC"], share, band, "pC",
                                   f", the ring's {charges[(name, edge)]:.4g} pC over {segments} segments")
    return problems


def read_fight(path, cell="hvst_gm9_1"):
    """The order bench's static fight current of a cell in uA, by direction; the rows must agree."""
    text = kit.read_text(path, SegmentError, "order table")
    lines = [line.split(",") for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or "fight_uA" not in lines[0] or "cell" not in lines[0] or "direction" not in lines[0]:
        raise SegmentError(f"{path}: no heading with cell, direction and fight_uA")
    heading = lines[0]
    found = {}
    for fields in lines[1:]:
        if len(fields) != len(heading):
            raise SegmentError(f"{path}: row '{','.join(fields)}' has {len(fields)} fields, not {len(heading)}")
        row = dict(zip(heading, fields))
        if row["cell"] != cell:
            continue
        try:
            value = float(row["fight_uA"])
        except ValueError:
            raise SegmentError(f"{path}: fight_uA '{row['fight_uA']}' of {cell} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SegmentError(f"{path}: fight_uA of {cell} {row['direction']} is {value}, not a positive number")
        if found.setdefault(row["direction"], value) != value:
            raise SegmentError(f"{path}: the rows of {cell} {row['direction']} give fight currents "
                               f"{found[row['direction']]:g} and {value:g} uA")
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise SegmentError(f"{path}: no fight current of {cell} {', '.join(missing)}")
    return found


def fight_crosscheck(rows, fight, timings, corner, band=FIGHT_BAND):
    """The extra charge of IN first over IN last in the GM segment against the fight current times its time."""
    problems = []
    for spacing in SPACINGS:
        for edge in EDGES:
            first = rows.get(("GM", corner, "in_first", f"{spacing:g}", edge))
            last = rows.get(("GM", corner, "in_last", f"{spacing:g}", edge))
            if first is None or last is None:
                problems.append(f"crosscheck: no rows of segment GM IN first and IN last at {spacing:g} ns {edge}")
                continue
            time = timings[(spacing, edge)]
            expected = fight[edge] * time * 1e-3
            problems += crosscheck(f"segment GM {edge} at {spacing:g} ns, IN first less IN last",
                                   first["charge_pC"] - last["charge_pC"], expected, band, "pC",
                                   f", {fight[edge]:g} uA for {time:.2f} ns")
    return problems


# answer

def per_edge(rows, name, corner, order, spacing):
    """Charge per edge in pC, the mean of the rising and falling phase; IN first at no spacing is together."""
    if spacing == 0:
        order = "together"
    found = [rows.get((name, corner, order, f"{spacing:g}", edge)) for edge in EDGES]
    if None in found:
        raise SegmentError(f"no rows of segment {name} {order} at {spacing:g} ns and {corner}")
    return sum(row["charge_pC"] for row in found) / len(found)


def ranking(rows, corner, order, spacing):
    """The topologies from the least charge per edge to the most."""
    return sorted(NAMES, key=lambda name: per_edge(rows, name, corner, order, spacing))


def crossover(rows, corner, first, second, order="in_first"):
    """The spacing in ns at which first's charge per edge meets second's, by linear interpolation, or None.

    The IN-first charge of a GM segment grows with the fight time, which is
    proportional to the spacing, so a straight line holds between the runs.
    """
    points = (0.0,) + SPACINGS
    gaps = [per_edge(rows, first, corner, order, s) - per_edge(rows, second, corner, order, s) for s in points]
    for (s1, g1), (s2, g2) in zip(zip(points, gaps), zip(points[1:], gaps[1:])):
        if g1 == 0:
            return s1
        if (g1 < 0) != (g2 < 0):
            return s1 + (s2 - s1) * g1 / (g1 - g2)
    return None


# plot

def plot(waves, vdd, path):
    """The supply current of the three segments with IN first and then IN last, each rising and falling."""
    figure = Figure(figsize=PLOT_SIZE)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for name, (times, current, run_phases) in waves.items():
        axes.plot(times, [value * 1e6 for value in current], linewidth=0.8, label=f"segment {name}")
    for phase in run_phases:
        axes.axvline(phase.start, color="0.6", linewidth=0.5)
        axes.text(phase.start + 0.3, 0.97, f"{phase.order.replace('_', ' ')}, {phase.edge}",
                  transform=axes.get_xaxis_transform(), fontsize=7, va="top")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("current from VDD (uA)")
    axes.set_title(f"open segments, inputs {run_phases[0].spacing:g} ns apart, {vdd:g} V", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})


# runs

def layouts(block):
    found = {}
    for spread, _ in block.open_segments:
        buffer = next(i for i in block.instances if i.name == f"{rings.prefix(spread.topology)}_load_buf")
        end = buffer.pins[rings.pins(rings.BUFFER)[1][0]]
        found[spread.topology] = Layout(spread.topology, tuple(spread.signals), end,
                                        rings.segment_transistors(spread))
    return found


def run_one(item):
    layout, condition, group, netlist, ports, first, folder = item
    run_phases = phases(group, len(layout.inputs), first)
    label = f"{layout.topology}_{condition.process}_{group}".replace(".", "p")
    work = ngspice.run_folder(Path(folder) / label)
    path = work / "segment.sp"
    path.write_text(deck(layout, netlist, ports, condition, run_phases))
    (work / "segment.txt").unlink(missing_ok=True)
    ngspice.run(path, work)
    times, out, current = supply.read_waveform(work / "segment.txt", "y")
    rows = []
    for phase in run_phases:
        text = f"segment {layout.topology} at {condition.name}, {phase.order} {phase.spacing:g} ns {phase.edge}"
        found = phase_figures(phase, times, out, current, condition.vdd, text)
        rows.append({"topology": layout.topology, "corner": condition.name, "order": phase.order,
                     "spacing_ns": phase.spacing, "edge": phase.edge, **found})
    return rows, (times, current, run_phases)


def conditions():
    found = []
    for process in CONDITIONS:
        chosen = [c for c in corners.limits_corners() if c.process == process]
        if len(chosen) != 1:
            raise SegmentError(f"{corners.LIMITS}: {len(chosen)} corners of process {process}, not one")
        found.append(chosen[0])
    return found


def study(args):
    block = rings.block()
    found = layouts(block)
    first = in_signals(block)
    circuit = cut.read(args.extraction)
    result = cut.split_open(circuit, {name: (layout.inputs, layout.end) for name, layout in found.items()},
                            cut.SUPPLIES, TIES)
    problems = cut.balance(result)
    if problems:
        raise SegmentError("; ".join(problems))
    folder = Path(args.folder)
    for name, layout in found.items():
        part = result.rings[name]
        cut.own_output(part, layout.transistors, set(result.stops))
        print(f"segments: {name}, {len(part.devices)} MOS devices of which {len(part.own)} the segment's own, "
              f"output {part.output}, {part.coupling(None) * 1e15:.3f} fF to the rest grounded", flush=True)
    cut.write_open(result, folder, str(args.extraction))
    chosen = conditions()
    groups = ("together",) + SPACINGS
    items = [(layout, condition, group, folder / f"open_{name}.spice", cut.open_ports(result, name), first, folder)
             for condition in chosen for name, layout in found.items() for group in groups]

    def progress(item, outcome, done, total):
        state = "failed" if isinstance(outcome, Exception) else "done"
        print(f"segments: run {done} of {total}, {item[0].topology} at {item[1].name}, {item[2]}: {state}",
              flush=True)

    outcomes = ngspice.pool(items, run_one, (SegmentError, ngspice.NgspiceError, supply.SupplyError, kit.KitError),
                            progress)
    errors = [f"{item[0].topology} at {item[1].name}, {item[2]}: {outcome}" for item, outcome in zip(items, outcomes)
              if isinstance(outcome, Exception)]
    if errors:
        raise SegmentError("; ".join(errors))
    rows = [row for outcome in outcomes for row in outcome[0]]
    text = table_lines(rows, args.command, chosen)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"segments: wrote {args.out}")

    typical = chosen[0]
    waves = {item[0].topology: outcome[1] for item, outcome in zip(items, outcomes)
             if item[1] == typical and item[2] == max(SPACINGS)}
    plot(waves, typical.vdd, args.plot)
    print(f"segments: drew {args.plot}")

    table = read_table(args.out)
    for spacing in (0.0,) + SPACINGS:
        for name in ORDER_NAMES[1:]:
            order_text = "together" if spacing == 0 else f"{name.replace('_', ' ')} at {spacing:g} ns"
            ranked = ranking(table, typical.name, name, spacing)
            print(f"answer: {order_text}, least charge per edge first: "
                  f"{', '.join(f'{n} {per_edge(table, n, typical.name, name, spacing):.4f} pC' for n in ranked)}")
            if spacing == 0:
                break
    for condition in chosen:
        for other in NAMES:
            if other != "GM":
                point = crossover(table, condition.name, "GM", other)
                text = "none up to the widest spacing" if point is None else f"{point:.3f} ns"
                print(f"answer: IN first at {condition.name}, GM meets {other} in charge per edge at a spacing "
                      f"of {text}")
    failures = []
    timings = {}
    for spacing in SPACINGS:
        for edge in EDGES:
            phase = next(p for p in phases(spacing, len(found["GM"].inputs), first)
                         if p.order == "in_first" and p.edge == edge)
            timings[(spacing, edge)] = fight_time(phase, gm_cells(block))
    try:
        failures += fight_crosscheck(table, read_fight(args.orders), timings, typical.name)
    except SegmentError as error:
        failures.append(str(error))
    try:
        failures += ring_crosscheck(table, read_ring_charges(args.ring_table), typical.name)
    except SegmentError as error:
        failures.append(str(error))
    if args.compare:
        failures += compare(table, read_table(args.compare))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.segments")
    parser.add_argument("--extraction", default=str(EXTRACTION))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--orders", default=str(ORDERS))
    parser.add_argument("--ring-table", default=str(RING_TABLE))
    parser.add_argument("--compare", help="a committed table to compare the rerun with")
    parser.add_argument("--command", default="make segments")
    args = parser.parse_args(argv)
    try:
        return study(args)
    except (SegmentError, cut.CutError, corners.CornerError, ngspice.NgspiceError, kit.KitError,
            schematic.SchematicError, supply.SupplyError, rings.RingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
