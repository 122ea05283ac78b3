import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hvst import cells, chain, corners, cut, kit, liberty, ngspice, report, rings, schematic, supply
from hvst.supply import (SupplyError as StudyError, charge, crossings, deciding_arc, extract, lookup,
                         net_capacitance, peak, read_cells, read_waveform, switched_capacitance)

# a cross-check that fails stands open only under a row of the pending list with this prefix
PENDING_PREFIX = "plan:study:rings"
TOP = "rings"
GDS = Path("build/rings/results/hvst/rings/base/6_final.gds")
FOLDER = Path("build/rings")
EXTRACTION = FOLDER / "rings.spice"
REPORT = Path("reports/ring_table.csv")
TYPICAL = "typ_3p30V_25C"
LIBERTY = Path("lib/hvst_typ_3p30V_25C.lib")

# block pins of flow/rings/rings.v, which Magic keeps as the names of their nets
RINGS = {"C": ("c_en", "c_out"), "G": ("g_en", "g_out"), "GM": ("gm_en", "gm_out")}
TIES = supply.TIES
NAMES = ("C", "G", "GM")

SEGMENTS = rings.SEGMENTS
SIGNALS = rings.SIGNALS
# cells of one segment, and the path of one signal through its tree
SEGMENT_CELLS = {name: dict(Counter(cell for level in tree for cell in level)) for name, tree in rings.TREES.items()}
PATHS = {name: tuple(level[0] for level in tree) for name, tree in rings.TREES.items()}
NAND, INVERTER = "hvst_nand2_1", "hvst_inv_1"

# the run: VDD ramped from 0 V with the enable low, the enable raised once
# every segment holds 1, steps of 20 ps, and a start-up period and five
# periods counted on the output's rising crossings
STEP = 0.02
RAMP = 1.0
ENABLE_AT = 30.0
EDGE = 0.1
STARTUP = 1
PERIODS = 5
RAIL_SHARE = 0.1

# cross-check bands, measured over expected; see doc/study.rst
PERIOD_BAND = (0.7, 1.4)

# a segment input net can load the NAND past the table's largest load, where
# the delay is taken linearly in load, up to this many times that load
REACH = 1.5

# energy, charge and peak against the chain of segments, which runs the same
# cells with the block's routing
CHAIN_BAND = (0.9, 1.1)
CHAIN_FIGURES = (("energy", "energy per cycle", "pJ"), ("rise_charge", "rise charge", "pC"),
                 ("fall_charge", "fall charge", "pC"), ("rise_peak", "rise peak", "uA"),
                 ("fall_peak", "fall peak", "uA"))

# the run is long enough for the count at the period band's upper edge
SPAN = (STARTUP + PERIODS + 2) * PERIOD_BAND[1]

COMPARE_SHARE = 0.01
PLOT = Path("doc/ring_current.png")
PLOT_LIMIT = 100_000
PAPER_SPEEDUP = (1.1, 1.6)
CONTEXT = Path("reports/context.csv")
CONTEXT_CELLS = ("hvst_nand2_1", "sg13g2_nand2_1")
CONTEXT_ROWS = (("supply", "V"), ("rise_delay", "ps"), ("fall_delay", "ps"), ("energy", "fJ"), ("rise_peak", "uA"),
                ("rise_charge", "fC"), ("fall_peak", "uA"), ("fall_charge", "fC"))
COLUMNS = ("figure", "unit", *NAMES, *CONTEXT_CELLS, "paper")


# measurement

@dataclass
class Edges:
    """Rising crossings of the output r0 to r6, and the falling crossing after each of r1 to r5."""
    rises: list
    falls: list

    @property
    def period(self):
        return (self.rises[-1] - self.rises[STARTUP]) / (len(self.rises) - 1 - STARTUP)

    def windows(self, edge):
        """The half-periods of one edge: from its crossing to the next crossing of the other way."""
        measured = self.rises[STARTUP:]
        if edge == "rise":
            return list(zip(measured[:-1], self.falls))
        return list(zip(self.falls, measured[1:]))


def oscillation(times, out, vdd, start=ENABLE_AT, periods=PERIODS):
    """The output's crossings of vdd/2, which must count a start-up period and the periods after start."""
    half = vdd / 2
    needed = STARTUP + periods + 1
    rises = crossings(times, out, half, True, start)
    if len(rises) < needed:
        raise StudyError(f"the output crossed {half:g} V rising {len(rises)} times after {start:g} ns, not the "
                         f"{needed} of a start-up period and {periods} periods: the ring does not oscillate "
                         f"within its count")
    rises = rises[:needed]
    falls_all = crossings(times, out, half, False, rises[STARTUP])
    falls = []
    for first, second in zip(rises[STARTUP:], rises[STARTUP + 1:]):
        between = [t for t in falls_all if first < t < second]
        if len(between) != 1:
            raise StudyError(f"the output falls {len(between)} times from {first:.3f} to {second:.3f} ns, not once")
        falls.append(between[0])

        # every counted period must swing within 10% of both rails
        swing = [v for t, v in zip(times, out) if first <= t <= second]
        if min(swing) > RAIL_SHARE * vdd or max(swing) < (1 - RAIL_SHARE) * vdd:
            raise StudyError(f"the output swings from {min(swing):.3f} to {max(swing):.3f} V between "
                             f"{first:.3f} and {second:.3f} ns, not within {100 * RAIL_SHARE:g}% of both rails")
    return Edges(rises, falls)


def figures(times, out, current, vdd, start=ENABLE_AT, periods=PERIODS):
    """Period in ns, energy per cycle in pJ, and for each edge the mean charge in pC and the largest peak in uA."""
    edges = oscillation(times, out, vdd, start, periods)
    first, last = edges.rises[STARTUP], edges.rises[-1]
    found = {"period": edges.period, "energy": charge(times, current, first, last) / periods * vdd}
    for edge in ("rise", "fall"):
        windows = edges.windows(edge)
        charges = [charge(times, current, a, b) for a, b in windows]
        peaks = [peak(times, current, a, b) * 1e6 for a, b in windows]
        found[f"{edge}_charge"] = sum(charges) / len(charges)
        found[f"{edge}_peak"] = max(peaks)
    return found, edges


# decks

def enable_source(enable, vdd):
    return f"Ven {enable} 0 PWL(0 0 {ENABLE_AT:g}n 0 {ENABLE_AT + EDGE:g}n {vdd:g})"


def counted(enable, output, vdd, periods=PERIODS):
    """The stops of a run: the enable's rise, the output's first rise after it, then a fall and a rise a period."""
    half = vdd / 2
    return [f"v({enable}) > {half:g}", f"v({output}) > {half:g}"] + [
        f"v({output}) {way} {half:g}" for _ in range(STARTUP + periods) for way in ("<", ">")]


def deck(name, netlist, ports, condition, stop, nets):
    """A ring's run: its cut netlist from the enable's rise, then the crossing time of each net after r1."""
    vdd = condition.vdd
    enable, output = RINGS[name]
    source = enable_source(enable, vdd)
    measures = [f"meas tran first_rise when v({output})={vdd / 2:g} rise={STARTUP + 1} td={ENABLE_AT:g}n"]
    measures += [f"meas tran net_{k} when v(xring.{net})={vdd / 2:g} rise=1 td=$&first_rise"
                 for k, net in enumerate(nets)]
    until = counted(enable, output, vdd)

    # only the vectors that are written or measured are kept, which holds a run's memory to a tenth
    saved = " ".join([f"v({enable})", f"v({output})", "i(Vdd)", *(f"v(xring.{net})" for net in nets)])
    return supply.deck(f"ring {name} at {condition.name}", netlist, ("XRING", f"ring_{name}"), ports, condition,
                       [source], stop, STEP, ["ring.txt", f"v({output})", "i(Vdd)"], measures, until,
                       [f"save {saved}"], ramp=RAMP)


def net_rises(output, nets, source):
    """The rising crossing of each net after r1, in ns, for the nets that rose."""
    found = {}
    for k, net in enumerate(nets):
        values = ngspice.values(output, f"net_{k}", source)
        if len(values) > 1:
            raise StudyError(f"{source}: net_{k} measured {len(values)} times")
        if values:
            found[net] = values[0] * 1e9
    return found


# cross-checks

def within(measured, expected, band):
    return band[0] * expected <= measured <= band[1] * expected


def crosscheck(label, measured, expected, band, unit, detail=""):
    """A printed comparison and the problem, if measured over expected is outside band."""
    ratio = measured / expected if expected else math.inf
    print(f"crosscheck {label}: {measured:.4g} {unit} against {expected:.4g} {unit}{detail}, ratio {ratio:.3f}")
    if expected > 0 and within(measured, expected, band):
        return []
    return [f"crosscheck: {label} is {measured:.4g} {unit}, outside {band[0]:g} to {band[1]:g} times "
            f"{expected:.4g} {unit}"]


def switched(rises, edges):
    """The nets that rise in the rising and in the falling half-period of the counted period after r1."""
    start, middle, end = edges.rises[STARTUP], edges.falls[0], edges.rises[STARTUP + 1]
    return ({net for net, t in rises.items() if start <= t < middle},
            {net for net, t in rises.items() if middle <= t < end})


def capacitance_part(name, capacitance, rising, falling, vdd):
    """The part of each edge's charge that charges the nets rising in it, printed beside the chain's figures.

    The cells' crowbar and keeper currents come on top, so this is no estimate
    of the whole charge, and nothing is judged on it.
    """
    for edge, nets in (("rise", rising), ("fall", falling)):
        total = switched_capacitance(capacitance, nets)
        print(f"capacitance ring {name} {edge}: {len(nets)} rising nets of {total * 1e15:.2f} fF, "
              f"{total * vdd * 1e12:.4g} pC at {vdd:g} V")


def chain_crosschecks(name, found, estimate):
    """Energy, charge and peak of each edge against the chain, and the ratio of the edges against the chain's.

    A factor of two is far outside the band. A swapped edge moves the ratio of
    the edges by the square of their difference, which breaks the band where
    the two edges differ by more than it.
    """
    checks = {}
    for key, label, unit in CHAIN_FIGURES:
        checks[key] = crosscheck(f"ring {name} {label}", found[key], getattr(estimate, key), CHAIN_BAND, unit,
                                 ", by the chain of segments")
    measured = found["rise_charge"] / found["fall_charge"]
    expected = estimate.rise_charge / estimate.fall_charge
    checks["edges"] = crosscheck(f"ring {name} rise over fall charge", measured, expected, CHAIN_BAND, "",
                                 ", by the chain of segments")
    return checks


# ring stages

@dataclass(frozen=True)
class Stage:
    cell: str
    load: float


def ring_stages(name, library, segment_load, segment_routing, inner_routing):
    """The cells around a ring, each with its load in pF.

    A segment input net takes its load from the extraction, because its 16
    pins switch together and the Liberty's pin capacitance comes from arcs in
    which one input moves. The inner nets and the
    last segment's output take the Liberty's pins and the given routing.
    """
    def pins(cell, count):
        capacitance = library[cell].pins
        return count * sum(capacitance.values()) / len(capacitance)

    path = PATHS[name]
    stages = [Stage(NAND, segment_load)]
    for segment in range(SEGMENTS):
        for level, cell in enumerate(path):
            if level + 1 < len(path):
                stages.append(Stage(cell, pins(path[level + 1], 1) + inner_routing))
            elif segment + 1 < SEGMENTS:
                stages.append(Stage(cell, segment_load))
            else:
                stages.append(Stage(cell, pins(NAND, 1) + pins(INVERTER, 1) + segment_routing))
    return stages


def liberty_period(stages, library, laps=2):
    """Twice the sum of the delays around the ring in ns, as rise plus fall of every stage.

    The slews of each edge are carried from stage to stage, around the ring
    laps times from the middle of the first table, and the last lap is summed.
    """
    first = deciding_arc(library[stages[0].cell], "rise").transition
    slew = {"rise": first.slews[len(first.slews) // 2], "fall": first.slews[len(first.slews) // 2]}
    total = 0.0
    for lap in range(laps):
        total = 0.0
        for stage in stages:
            cell = library[stage.cell]
            found = {}
            for edge in ("rise", "fall"):
                arc = deciding_arc(cell, edge)
                incoming = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
                label = f"{cell.name} {edge}"
                delay = lookup(arc.delay, slew[incoming], stage.load, label, REACH)
                found[edge] = lookup(arc.transition, slew[incoming], stage.load, label, REACH)
                total += delay
            slew = found
    return total


def period_crosscheck(name, period, stages, library):
    """The period against twice the Liberty delays around the ring.

    The Liberty arcs switch the last input alone while a ring segment's inputs
    switch together, and the table takes 50% points, so the two differ by tens
    of percent. The band of 0.7 to 1.4 holds that; a period read as a half
    period, or the delays summed once, is a factor of two outside.
    """
    expected = liberty_period(stages, library)
    return crosscheck(f"ring {name} period", period, expected, PERIOD_BAND, "ns",
                      f", twice the Liberty delays of {len(stages)} cells")


def loads(circuit, oxide, topology, extracted=chain.EXTRACTED, count=SEGMENTS):
    """Loads in pF from the extraction: a segment input net whole, and the routing of a segment input and an inner net.

    The segment inputs are the count nets with the most gates, and their whole
    load is Magic's capacitance and the gate area on them. An inner net joins
    one cell's output to one input of the next level, so it carries the gates
    of those two pins. Routing is Magic's capacitance of a net less what the
    cells' own netlists hold on the pins it joins, for the median net of each
    kind.
    """
    gates, magic = {}, {}
    for device in circuit.devices.values():
        if device.kind == "capacitor":
            for net in set(device.nets):
                magic[net] = magic.get(net, 0.0) + device.params["value"]
        elif device.kind in ("nmos", "pmos"):
            gates[device.gate] = gates.get(device.gate, 0) + 1
    ranked = sorted(gates, key=lambda net: (-gates[net], net))[:count]
    try:
        segment_pins, inner_nets = chain.tree_nets(topology)
        own_segment = chain.own_on_net(segment_pins, extracted)
        own_inner = [chain.own_on_net(pins, extracted) for pins in inner_nets]
        counts = {sum(chain.own_gates(cell, pin, extracted) for cell, pin, _ in pins) for pins in inner_nets}
    except (chain.ChainError, rings.RingError) as error:
        raise StudyError(str(error)) from None
    inner = sorted(magic.get(net, 0.0) for net, number in gates.items() if number in counts and net not in ranked)
    if len(ranked) < count or not inner:
        raise StudyError(f"{circuit.source}: too few gate nets to find the segment inputs and the inner nets")
    whole = net_capacitance(circuit, oxide)
    routing = (sorted(magic.get(net, 0.0) for net in ranked)[count // 2] * 1e12 - own_segment,
               inner[len(inner) // 2] * 1e12 - sum(own_inner) / len(own_inner))
    if min(routing) < 0:
        raise StudyError(f"{circuit.source}: the cells' own capacitance exceeds Magic's on a net, so the routing of "
                         f"a segment input or an inner net is {routing[0] * 1e3:.3g} or {routing[1] * 1e3:.3g} fF")
    return (sum(whole[net] for net in ranked) / count * 1e12, *routing)


# table

def segment_figures(name, library):
    count = sum(SEGMENT_CELLS[name].values())
    transistors = 0
    for cell_name, number in SEGMENT_CELLS[name].items():
        cell = cells.find(cell_name)
        if cell is None or cell.formula is None:
            raise StudyError(f"{cell_name} is not a central cell of the cell table")
        transistors += number * cells.FORMULAS[cell.formula](cell.inputs)
    area = sum(library[cell].area * number for cell, number in SEGMENT_CELLS[name].items())
    return {"cells": count, "transistors": transistors, "area": area}


ROWS = (("cells", "", "{:d}"), ("transistors", "", "{:d}"), ("area", "um2", "{:.4f}"), ("period", "ns", "{:.4f}"),
        ("energy", "pJ", "{:.4f}"), ("rise_peak", "uA", "{:.2f}"), ("rise_charge", "pC", "{:.5f}"),
        ("fall_peak", "uA", "{:.2f}"), ("fall_charge", "pC", "{:.5f}"), ("coupling", "fF", "{:.3f}"))
RATIOS = (("speedup_over_C", "period C / period GM", PAPER_SPEEDUP),
          ("speedup_over_G", "period G / period GM", PAPER_SPEEDUP),
          ("transistors_over_C", "transistors GM / transistors C", None),
          ("transistors_over_G", "transistors GM / transistors G", None))


def ratios(rings):
    return {"speedup_over_C": rings["C"]["period"] / rings["GM"]["period"],
            "speedup_over_G": rings["G"]["period"] / rings["GM"]["period"],
            "transistors_over_C": rings["GM"]["transistors"] / rings["C"]["transistors"],
            "transistors_over_G": rings["GM"]["transistors"] / rings["G"]["transistors"]}


def read_context(path=CONTEXT):
    """The context row's figures from the committed context table, and the command and commit that made it."""
    text = kit.read_text(path, StudyError, "context table")
    lines = text.splitlines()
    stamp = {}
    for line in lines:
        for key in ("command", "commit"):
            if line.startswith(f"# {key}: "):
                stamp[key] = line[len(f"# {key}: "):].strip()
    if set(stamp) != {"command", "commit"} or not all(stamp.values()):
        raise StudyError(f"{path}: no command or commit line")
    rows = [line.split(",") for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0][2:4] != list(CONTEXT_CELLS):
        raise StudyError(f"{path}: no heading with {' and '.join(CONTEXT_CELLS)}")
    found = {}
    for fields in rows[1:]:
        if len(fields) != len(rows[0]):
            raise StudyError(f"{path}: row '{','.join(fields)}' has {len(fields)} fields, not {len(rows[0])}")
        found[fields[0]] = (fields[1], fields[2:4])
    figures = {}
    for key, unit in CONTEXT_ROWS:
        if key not in found:
            raise StudyError(f"{path}: no row {key}")
        if found[key][0] != unit:
            raise StudyError(f"{path}: row {key} is in '{found[key][0]}', not {unit}")
        values = []
        for cell, field in zip(CONTEXT_CELLS, found[key][1]):
            try:
                value = float(field)
            except ValueError:
                raise StudyError(f"{path}: row {key}, column {cell}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {key}, column {cell} is not finite")
            values.append(value)
        figures[key] = values
    return figures, stamp["command"], stamp["commit"]


def table_lines(rings, command, condition, context):
    """The comparison table, rings side by side, with the stamp and the conditions first, and the context row last."""
    figures, context_command, context_commit = context
    lines = report.stamp("python -m hvst.ring_study", command)
    lines.append(f"# {condition.process}, {condition.vdd:g} V, {condition.temp} C; steps of {STEP * 1000:g} ps; "
                 f"{PERIODS} periods after {STARTUP} of start-up; per segment: cells, transistors, area; "
                 f"each edge's half-period runs from the output's crossing to its next crossing")
    lines.append(f"# context rows: {' at its supply beside '.join(CONTEXT_CELLS)}, from {CONTEXT} "
                 f"({context_command} at commit {context_commit}); context only, nothing is ranked against them "
                 f"and they are in no ratio")
    lines.append(",".join(COLUMNS))
    blank = [""] * len(CONTEXT_CELLS)
    for key, unit, form in ROWS:
        lines.append(",".join([key, unit, *(form.format(rings[name][key]) for name in NAMES), *blank, ""]))
    found = ratios(rings)
    for key, _, paper in RATIOS:
        text = f"{paper[0]:g} to {paper[1]:g}" if paper else ""
        lines.append(",".join([key, "", "", "", f"{found[key]:.4f}", *blank, text]))
    for key, unit in CONTEXT_ROWS:
        lines.append(",".join([f"context_{key}", unit, "", "", "", *(f"{v:.4g}" for v in figures[key]), ""]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """The figures of a ring table by row and column; a missing, short or unreadable row fails."""
    text = kit.read_text(path, StudyError, "ring table")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise StudyError(f"{path}: no heading {','.join(COLUMNS)}")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path}: row '{line}' has {len(fields)} fields, not {len(COLUMNS)}")
        values = {}
        for column, field in zip(COLUMNS[2:-1], fields[2:-1]):
            if field == "":
                continue
            try:
                values[column] = float(field)
            except ValueError:
                raise StudyError(f"{path}: row {fields[0]}, column {column}: '{field}' is not a number") from None
            if not math.isfinite(values[column]):
                raise StudyError(f"{path}: row {fields[0]}, column {column} is not finite")
        found[fields[0]] = values
    expected = [key for key, _, _ in ROWS] + [key for key, _, _ in RATIOS]
    expected += [f"context_{key}" for key, _ in CONTEXT_ROWS]
    missing = [key for key in expected if key not in found]
    if missing:
        raise StudyError(f"{path}: no row {', '.join(missing)}")
    return found


def compare(new, committed, share=COMPARE_SHARE, out=sys.stdout):
    return report.compare(new, committed, share, out)


def paper_notes(found):
    """The paper's ranges beside the ratios, as notes; they are never required."""
    notes = []
    for key, meaning, paper in RATIOS:
        if paper is None:
            notes.append(f"ratio {key} ({meaning}): {found[key]:.3f}")
            continue
        place = "inside" if paper[0] <= found[key] <= paper[1] else "outside"
        notes.append(f"ratio {key} ({meaning}): {found[key]:.3f}, {place} the paper's {paper[0]:g} to {paper[1]:g}")
    return notes


# plot

def plot(traces, path):
    """Each ring's current from VDD over its first measured period, from the output's rise, as a PNG."""
    figure = Figure(figsize=(6.4, 3.2))
    FigureCanvasAgg(figure)
    axis = figure.add_subplot(1, 1, 1)
    for name, (times, current, edges) in traces.items():
        start, end = edges.rises[STARTUP], edges.rises[STARTUP + 1]
        window = [(t - start, i * 1e6) for t, i in zip(times, current) if start <= t <= end]
        axis.plot(*zip(*window), linewidth=0.6, label=f"ring {name}")
    axis.set_xlabel("time from the output's rise (ns)", fontsize=8)
    axis.set_ylabel("current from VDD (uA)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size >= PLOT_LIMIT:
        raise StudyError(f"{path}: {size} bytes, not under {PLOT_LIMIT}")


# runs

def run_ring(name, netlist, ports, renamed, condition, estimate, folder):
    circuit = schematic.read(netlist, f"ring_{name}")
    nets = sorted({renamed[net] for net in renamed} - set(ports) - {"0"})
    stop = ENABLE_AT + EDGE + SPAN * estimate
    work = ngspice.run_folder(Path(folder) / f"ring_{name}")
    path = work / "ring.sp"
    path.write_text(deck(name, netlist, ports, condition, stop, nets))
    (work / "ring.txt").unlink(missing_ok=True)
    output = ngspice.run(path, work)
    times, out, current = read_waveform(work / "ring.txt", RINGS[name][1])
    found, edges = figures(times, out, current, condition.vdd)
    return circuit, found, edges, net_rises(output, nets, str(path))


def whole(args):
    """The whole block with one ring enabled, beside that ring's cut over the same periods."""
    condition = corners.corner(TYPICAL)
    block = cut.read(args.extraction)
    name = args.ring
    enable, output = RINGS[name]
    sources = [enable_source(enable, condition.vdd)]
    sources += [f"Vlow_{net} {net} 0 0" for net in block.ports if net not in (*cut.SUPPLIES, *TIES, enable)
                and not net.endswith("out")]
    work = ngspice.run_folder(Path(args.folder) / f"whole_{name}")
    path = work / "whole.sp"
    path.write_text(supply.deck(f"block {TOP} with ring {name} enabled at {condition.name}", args.extraction,
                                ("XBLOCK", block.name), list(block.ports), condition, sources,
                                args.stop, STEP, ["whole.txt", f"v({output})", "i(Vdd)"],
                                until=counted(enable, output, condition.vdd, args.periods), ramp=RAMP))
    (work / "whole.txt").unlink(missing_ok=True)
    (work / "whole.log").write_text(ngspice.run(path, work))
    times, out, current = read_waveform(work / "whole.txt", output)
    found, _ = figures(times, out, current, condition.vdd, periods=args.periods)
    times, out, current = read_waveform(Path(args.folder) / f"ring_{name}" / "ring.txt", output)
    cut_found, _ = figures(times, out, current, condition.vdd, periods=args.periods)
    for key in ("period", "energy", "rise_peak", "rise_charge", "fall_peak", "fall_charge"):
        difference = (cut_found[key] - found[key]) / found[key]
        print(f"whole {key}: block {found[key]:.5g}, cut {cut_found[key]:.5g}, cut {100 * difference:+.2f}%")
    return 0


def study(args):
    condition = corners.corner(TYPICAL)
    block = cut.read(args.extraction)
    result = cut.split(block, RINGS, cut.SUPPLIES, tuple(TIES))
    problems = cut.balance(result)
    if problems:
        raise StudyError("; ".join(problems))
    renamed = cut.write(result, args.folder, str(args.extraction))
    library = read_cells(args.liberty, sorted({c for n in NAMES for c in SEGMENT_CELLS[n]} | {NAND, INVERTER}))
    oxide = kit.oxide_capacitance()

    runs = {}
    for name in NAMES:
        ring = result.rings[name]
        ports = [renamed[name][net] for net in cut.ports(result, name)]
        netlist = Path(args.folder) / f"ring_{name}.spice"
        found = loads(schematic.read(netlist, f"ring_{name}"), oxide, name, args.extracted)
        stages = ring_stages(name, library, *found)
        estimate = liberty_period(stages, library)
        print(f"study: ring {name}, {len(ring.devices)} MOS devices, {len(ring.capacitors) + len(ring.grounded)} "
              f"capacitors, {cut.other_rings(ring) * 1e15:.3f} fF to other rings and "
              f"{ring.coupling(None) * 1e15:.3f} fF to the rest grounded; Liberty period {estimate:.3f} ns",
              flush=True)
        runs[name] = (netlist, ports, stages, estimate, found)

    def one(job):
        kind, name = job
        netlist, ports, _, estimate, found = runs[name]
        if kind == "chain":
            return chain.run(name, condition, chain.Loads(*found), args.folder, args.extracted)
        return run_ring(name, netlist, ports, renamed[name], condition, estimate, args.folder)

    def progress(job, outcome, done, total):
        if isinstance(outcome, Exception):
            state = "failed"
        elif job[0] == "chain":
            state = f"rise {outcome.rise_charge:.4g} pC, fall {outcome.fall_charge:.4g} pC"
        else:
            state = f"period {outcome[1]['period']:.3f} ns"
        print(f"study: {job[0]} {job[1]} run, {state} ({done} of {total})", flush=True)

    jobs = [("ring", name) for name in NAMES] + [("chain", name) for name in NAMES]
    results = ngspice.pool(jobs, one, (StudyError, ngspice.NgspiceError, chain.ChainError), progress)
    for outcome in results:
        if isinstance(outcome, Exception):
            raise outcome
    outcomes = {name: outcome for (kind, name), outcome in zip(jobs, results) if kind == "ring"}
    chains = {name: outcome for (kind, name), outcome in zip(jobs, results) if kind == "chain"}

    rings, failures = {}, []
    for name in NAMES:
        ring = result.rings[name]
        circuit, found, edges, rises = outcomes[name]
        found.update(segment_figures(name, library))
        found["coupling"] = cut.other_rings(ring) * 1e15
        rings[name] = found

        capacitance_part(name, net_capacitance(circuit, oxide), *switched(rises, edges), condition.vdd)
        parts = chains[name].parts.items()
        print(f"chain ring {name}: " + ", ".join(f"{part} {value:.4g} pC" for part, value in parts))
        checks = {"period": period_crosscheck(name, found["period"], runs[name][2], library)}
        checks.update(chain_crosschecks(name, found, chains[name]))
        failures += [(f"{PENDING_PREFIX}:{kind}:{name}", problem) for kind, problems in checks.items()
                     for problem in problems]

    # the table is stamped before the plot is drawn, so a redrawn plot leaves its commit clean
    for note in paper_notes(ratios(rings)):
        print(f"study: {note}")
    text = table_lines(rings, args.command, condition, read_context(args.context))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"study: wrote {args.out}")

    if args.plot:
        traces = {}
        for name in NAMES:
            times, _, current = read_waveform(Path(args.folder) / f"ring_{name}" / "ring.txt", RINGS[name][1])
            traces[name] = (times, current, outcomes[name][2])
        plot(traces, args.plot)
        print(f"study: drew {args.plot}")
    if args.compare:
        failures += [("compare", problem) for problem in compare(read_table(args.out), read_table(args.compare))]
    return report.verdict(failures, report.pending_keys(args.pending), sys.stdout, sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.ring_study")
    commands = parser.add_subparsers(dest="step", required=True)
    step = commands.add_parser("extract", help="the flat netlist of the routed block, with capacitance")
    step.add_argument("--gds", default=str(GDS))
    step.add_argument("--top", default=TOP)
    step.add_argument("--out", default=str(EXTRACTION))
    step = commands.add_parser("run", help="cut, run and cross-check every ring, and write the table")
    step.add_argument("--extraction", default=str(EXTRACTION))
    step.add_argument("--liberty", default=str(LIBERTY))
    step.add_argument("--extracted", default=str(chain.EXTRACTED), help="the cells' netlists from signoff extract")
    step.add_argument("--folder", default=str(FOLDER))
    step.add_argument("--out", default=str(REPORT))
    step.add_argument("--compare", help="a committed table to compare the rerun with")
    step.add_argument("--context", default=str(CONTEXT))
    step.add_argument("--plot", help="a PNG of each ring's supply current over one period")
    step.add_argument("--command", default="make study")
    step.add_argument("--pending", default=report.PENDING, help="the pending list whose rows a failure may stand in")
    step = commands.add_parser("whole", help="the whole block with one ring enabled, beside that ring's cut")
    step.add_argument("--ring", choices=NAMES, default="C")
    step.add_argument("--periods", type=int, default=1)
    step.add_argument("--stop", type=float, default=400.0, help="the longest run in ns")
    step.add_argument("--extraction", default=str(EXTRACTION))
    step.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        if args.step == "extract":
            circuit = extract(args.gds, args.top, args.out)
            capacitors = [d for d in circuit.devices.values() if d.kind == "capacitor"]
            print(f"extract: {args.out}, {len(circuit.mos())} MOS devices and {len(capacitors)} capacitors")
            return 0
        if args.step == "whole":
            return whole(args)
        return study(args)
    except (StudyError, report.ReportError, cut.CutError, corners.CornerError, ngspice.NgspiceError, kit.KitError,
            schematic.SchematicError, liberty.LibertyError, chain.ChainError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
