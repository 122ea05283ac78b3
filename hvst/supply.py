import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hvst import corners, cut, kit, liberty

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SCRIPT = Path("flow/extract_block.tcl")
TIES = {"hi": "VDD", "lo": "VSS"}

# Magic writes each MOS device in the kit models' pre-layout terms, in which
# the model adds gate overlap and fringe capacitance that the extraction
# already holds; the block's netlist takes the post-layout terms, as
# signoff's extraction of each cell does
POST_LAYOUT = "pre_layout=0"
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos")


class SupplyError(Exception):
    pass


# extraction

def extract(gds, top, out, pdk_root=None):
    """The flat netlist of a routed GDS with parasitic capacitance, by flow/extract_block.tcl."""
    if shutil.which("magic") is None:
        raise SupplyError("magic is not on PATH")
    gds = Path(gds)
    if not gds.is_file():
        raise SupplyError(f"{gds}: no GDS to extract")
    rc = kit.root(pdk_root=pdk_root) / MAGICRC
    if not rc.is_file():
        raise SupplyError(f"{rc}: no magicrc in the kit")
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    env = dict(os.environ, EXTRACT_GDS=str(gds.resolve()), EXTRACT_TOP=top, EXTRACT_OUT=str(out))
    script = Path(__file__).resolve().parents[1] / SCRIPT
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if "extract_block: error" in line]
    if done.returncode != 0 or problems:
        raise SupplyError(f"magic exit {done.returncode}: {' '.join(problems) or done.stderr.strip()[-400:]}")
    if not out.is_file():
        raise SupplyError(f"magic wrote no {out}")
    (out.parent / "extract.log").write_text(done.stdout + done.stderr)
    out.write_text(post_layout(out.read_text(), out))
    return cut.read(out)


def post_layout(text, source):
    """The netlist with pre_layout=0 on every MOS device line.

    A device line that continues on a + line, or that gives pre_layout
    another value, fails, and so does a netlist without a MOS device line.
    """
    lines = text.splitlines()
    found = 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(MOS_MODEL.fullmatch(w) for w in words if "=" not in w):
            continue
        if number + 1 < len(lines) and lines[number + 1].startswith("+"):
            raise SupplyError(f"{source}: line {number + 1}: the line of {words[0]} continues on the next")
        given = [w for w in words if w.lower().startswith("pre_layout=")]
        if given and given != [POST_LAYOUT]:
            raise SupplyError(f"{source}: line {number + 1}: {words[0]} has {' '.join(given)}, not {POST_LAYOUT}")
        if not given:
            lines[number] = f"{line.rstrip()} {POST_LAYOUT}"
        found += 1
    if not found:
        raise SupplyError(f"{source}: no MOS device line")
    return "\n".join(lines) + "\n"


# measurement

def read_waveform(path, output="out"):
    """Time in ns, the output in V and the current drawn from VDD in A, from wrdata of the output and i(vdd)."""
    text = kit.read_text(path, SupplyError, "waveform")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    heading = ["time", f"v({output.lower()})", "i(vdd)"]
    if not lines or [word.lower() for word in lines[0]] != heading:
        raise SupplyError(f"{path}: no heading '{' '.join(heading)}'")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SupplyError(f"{path}: line {number} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise SupplyError(f"{path}: line {number} is not three numbers")
        rows.append(values)
    if len(rows) < 2:
        raise SupplyError(f"{path}: fewer than two time points")
    times = [row[0] * 1e9 for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SupplyError(f"{path}: time does not increase")
    return times, [row[1] for row in rows], [-row[2] for row in rows]


def crossings(times, values, level, rising, start=-math.inf):
    """Times after start at which values pass level in one direction, interpolated."""
    found = []
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t2 <= start:
            continue
        passed = v1 < level <= v2 if rising else v1 > level >= v2
        if passed:
            time = t1 + (level - v1) * (t2 - t1) / (v2 - v1)
            if time > start:
                found.append(time)
    return found


def integral(times, values, start, end):
    """The trapezoid integral from start to end, with the end points interpolated."""
    def at(time):
        for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
            if t1 <= time <= t2:
                return v1 + (v2 - v1) * (time - t1) / (t2 - t1)
        raise SupplyError(f"no sample at {time:g} ns")

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def peak(times, values, start, end):
    """The largest sample from start to end."""
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise SupplyError(f"no sample from {start:g} to {end:g} ns")
    return max(inside)


def charge(times, current, start, end):
    """The charge in pC of a current in A over times in ns."""
    return integral(times, current, start, end) * 1e-9 * 1e12


# decks

def deck(title, netlist, instance, ports, condition, sources, stop, step, probes, measures=(), until=(), options=(),
         ramp=None):
    """A run of one cut subcircuit, instance (name and subcircuit), with its supplies, tie outputs and sources.

    The transient ends at stop, or earlier at the last of the conditions in
    until, which are met one after another. It writes the probes to the file
    named first, and the measures follow. With ramp, VDD rises from 0 V over
    ramp ns and the transient starts from 0 V on every node, without an
    operating point.
    """
    lines = [f"* {title}", corners.models(condition.process), f".temp {condition.temp}",
             f".include {Path(netlist).resolve()}",
             f"Vdd VDD 0 PWL(0 0 {ramp:g}n {condition.vdd:g})" if ramp else f"Vdd VDD 0 {condition.vdd:g}",
             "Vss VSS 0 0"]
    lines += [f"Vtie_{tie} {tie} {TIES[tie]} 0" for tie in ports if tie in TIES]
    lines += list(sources)
    lines += [f"{instance[0]} {' '.join(ports)} {instance[1]}", "", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8", *options]
    tran = f"tran {step * 1000:g}p {stop:.4f}n 0 {step * 1000:g}p" + (" uic" if ramp else "")

    # a breakpoint stays until deleted, so each one is deleted before the next is set
    for number, condition_text in enumerate(until):
        if number:
            lines += ["delete all", f"stop when {condition_text}", "resume"]
        else:
            lines += [f"stop when {condition_text}", tran]
    if until:
        lines.append("delete all")
    else:
        lines.append(tran)
    lines.append(f"wrdata {probes[0]} {' '.join(probes[1:])}")
    lines += list(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# capacitance

def net_capacitance(circuit, oxide):
    """Capacitance of each net in F: Magic's capacitors on it, to any other net, and the gates on it."""
    found = {}
    for device in circuit.devices.values():
        if device.kind == "capacitor":
            for net in set(device.nets):
                found[net] = found.get(net, 0.0) + device.params["value"]
        elif device.kind in ("nmos", "pmos"):
            found[device.gate] = found.get(device.gate, 0.0) + device.w * device.l * oxide
    return found


def switched_capacitance(capacitance, nets):
    """The capacitance in F of the given nets."""
    return sum(capacitance.get(net, 0.0) for net in nets)


# liberty

@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    sense: str
    when: str
    delay: liberty.Table
    transition: liberty.Table


@dataclass
class LibertyCell:
    name: str
    area: float
    pins: dict
    arcs: list


def table(group, label):
    slews, loads = (liberty.numbers(group, key, label) for key in ("index_1", "index_2"))
    values = liberty.numbers(group, "values", label)
    if len(slews) != 1 or len(loads) != 1 or [len(row) for row in values] != [len(loads[0])] * len(slews[0]):
        raise SupplyError(f"{label}: its values do not fit index_1 and index_2")
    return liberty.Table(slews[0], loads[0], tuple(values))


def read_cells(path, names):
    """Area, input capacitance in pF and delay arcs of the named cells of a Liberty file."""
    library = liberty.parse(path)
    found = {}
    for name in names:
        groups = library.get_groups("cell", name)
        if len(groups) != 1:
            raise SupplyError(f"{path}: {name} stands {len(groups)} times, not once")
        group = groups[0]
        try:
            area = float(group["area"])
        except (KeyError, TypeError, ValueError):
            raise SupplyError(f"{path}: {name} has no area") from None
        pins, arcs = {}, []
        for pin in group.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            if str(pin["direction"]) == "input":
                try:
                    pins[pin_name] = float(pin["capacitance"])
                except (KeyError, TypeError, ValueError):
                    raise SupplyError(f"{path}: {name} pin {pin_name} has no capacitance") from None
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = str(timing["when"]).strip('"') if timing["when"] is not None else ""
                sense = str(timing["timing_sense"])
                for edge, (delay, transition, _) in liberty.EDGES.items():
                    delays, transitions = timing.get_groups(delay), timing.get_groups(transition)
                    if len(delays) == 1 and len(transitions) == 1:
                        label = f"{path}: {name} {edge} from {related}"
                        arcs.append(Arc(related, edge, sense, when, table(delays[0], label),
                                        table(transitions[0], label)))
        if not pins or not arcs:
            raise SupplyError(f"{path}: {name} has no input pin or no delay arc")
        found[name] = LibertyCell(name, area, pins, arcs)
    return found


def lookup(values, slew, load, label, reach=1.0):
    """Bilinear interpolation inside the table, and linear in load up to reach times its largest load.

    A point outside that is refused.
    """
    slews, loads = values.slews, values.loads
    if not slews[0] <= slew <= slews[-1] or not loads[0] <= load <= reach * loads[-1]:
        raise SupplyError(f"{label}: slew {slew:.4g} ns and load {load:.4g} pF lie outside the table "
                          f"({slews[0]:g} to {slews[-1]:g} ns, {loads[0]:g} to {reach * loads[-1]:g} pF)")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew) if len(slews) > 1 else 0
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load) if len(loads) > 1 else 0
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    grid = values.values
    return ((1 - x) * (1 - y) * grid[i][j] + x * (1 - y) * grid[i + 1][j]
            + (1 - x) * y * grid[i][j + 1] + x * y * grid[i + 1][j + 1])


def deciding_arc(cell, edge):
    """The arc of the first input by which the output takes edge when every other input is already there.

    A positive-unate arc is taken with the other inputs at the new level, as
    the last input of a ring segment; of the arcs of an inverting cell the
    slowest side state is taken.
    """
    pin = sorted(cell.pins)[0]
    arcs = [arc for arc in cell.arcs if arc.pin == pin and arc.edge == edge]
    if not arcs:
        raise SupplyError(f"{cell.name}: no {edge} arc from {pin}")
    if len(arcs) == 1:
        return arcs[0]
    if arcs[0].sense == "positive_unate":
        level = "" if edge == "rise" else "!"
        others = {f"{level}{other}" for other in cell.pins if other != pin}
        chosen = [arc for arc in arcs if set(term.strip() for term in arc.when.split("&")) == others]
        if len(chosen) != 1:
            raise SupplyError(f"{cell.name}: {len(chosen)} {edge} arcs from {pin} with the other inputs at the "
                             f"new level, not one")
        return chosen[0]
    return max(arcs, key=lambda arc: lookup(arc.delay, arc.delay.slews[0], arc.delay.loads[0], cell.name))
