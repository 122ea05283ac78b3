from dataclasses import dataclass
from pathlib import Path

from hvst import corners, kit, ngspice
from hvst.supply import SupplyError, read_waveform as read_output_waveform

STEP = 1.0
EDGE = 0.1
SETTLE = 25.0
SWITCH_LIMIT = 20.0

# the peak supply current needs time steps of 20 ps
SUPPLY_STEP = 0.02
BENCH = Path("benches/orders.sp")
SUPPLY_ORDERS = ("together", "in_first", "in_last")


class OrdersError(Exception):
    pass


@dataclass(frozen=True)
class Phase:
    """Inputs switch at given times, and Y is expected at the end state after the last of them."""
    label: str
    start: float
    switches: tuple
    before: int
    after: int
    end: float

    @property
    def last(self):
        return max(time for time, _, _ in self.switches)

    @property
    def moves(self):
        return self.before != self.after


# phases

def sequence(pairs, start=2.0, level=0):
    """Phases one after the other, each with its direction and order."""
    phases, time = [], start
    for direction, order in pairs:
        after = 1 if direction == "rise" else 0
        if after == level:
            raise OrdersError(f"a {direction} phase cannot follow a state of {level}")
        switches = tuple((time + k * STEP, name, after) for k, name in enumerate(order))
        end = time + (len(order) - 1) * STEP + SETTLE
        phases.append(Phase(f"{direction} {' '.join(order)}", time, switches, level, after, end))
        time, level = end, after
    return phases


def together(cell_inputs, direction, time, level):
    after = 1 if direction == "rise" else 0
    switches = tuple((time, name, after) for name in cell_inputs)
    return Phase(f"{direction} together", time, switches, level, after, time + SETTLE)


def supply_phases(cell_inputs):
    """Together, IN first and IN last, each rising and then falling, for the supply figures."""
    named = {"in_first": (cell_inputs[-1],) + tuple(cell_inputs[:-1]), "in_last": tuple(cell_inputs)}
    phases, time, level = [], 2.0, 0
    for name in SUPPLY_ORDERS:
        for direction in ("rise", "fall"):
            if name == "together":
                phase = together(cell_inputs, direction, time, level)
            else:
                phase = sequence([(direction, named[name])], time, level)[0]
            phase = Phase(f"{direction} {name}", phase.start, phase.switches, phase.before, phase.after, phase.end)
            phases.append(phase)
            time, level = phase.end, phase.after
    return phases


# decks

def pwl(name, phases, vdd):
    level = 0
    points = [(0.0, 0.0)]
    events = sorted((time, after) for phase in phases for time, input_name, after in phase.switches
                    if input_name == name)
    for time, after in events:
        if after == level:
            continue
        points += [(time, level * vdd), (time + EDGE, after * vdd)]
        level = after
    text = " ".join(f"{time:.4f}n {value:g}" for time, value in points)
    return f"V{name} {name} 0 PWL({text})"


def deck(cell, condition, netlist, cell_inputs, phases, step):
    bench = kit.read_text(BENCH, OrdersError, "bench")
    stop = phases[-1].end
    lines = [f"* orders of {cell} at {condition.name}", corners.models(condition.process), f".temp {condition.temp}",
             f".param vdd={condition.vdd:g}", f".include {netlist}",
             f"XDUT {' '.join(cell_inputs)} Y VDD VSS {cell}"]
    lines += [pwl(name, phases, condition.vdd) for name in cell_inputs]
    lines += [f".tran {step:g}n {stop:.4f}n 0 {step:g}n", ngspice.body(bench, str(BENCH)), ".end", ""]
    return "\n".join(lines)


def read_waveform(path):
    """Time in ns, Y in V and the current drawn from VDD in A, from the bench's wrdata."""
    try:
        return read_output_waveform(path, "Y")
    except SupplyError as error:
        raise OrdersError(str(error)) from None


# supply figures

def integral(times, values, start, end):
    total = 0.0
    points = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        total += (t2 - t1) * (v1 + v2) / 2
    return total


def supply(phases, times, current):
    """Charge in pC and peak current in uA of each phase, from the current drawn from VDD in A and time in ns."""
    found = {}
    for phase in phases:
        window = phase.last + SWITCH_LIMIT
        samples = [i for t, i in zip(times, current) if phase.start <= t <= window]
        if len(samples) < 2:
            raise OrdersError(f"{phase.label}: fewer than two samples of the supply current from {phase.start:g} "
                              f"to {window:g} ns")
        charge = integral(times, current, phase.start, window) * 1e-9 * 1e12
        peak = max(samples) * 1e6
        found[phase.label] = (charge, peak)
    return found
