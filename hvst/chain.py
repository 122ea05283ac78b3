import math
import re
from dataclasses import dataclass
from pathlib import Path

from hvst import corners, ngspice, rings, schematic

EXTRACTED = ngspice.EXTRACTED
NAND, INVERTER, BUFFER = rings.NAND, rings.INVERTER, rings.BUFFER

# the input starts low and rises, falls and rises; the output's edges after
# them bound the half-periods, as in the ring
EDGES_AT = (1.0, 16.0, 31.0)
INPUT_EDGE = 0.1
SETTLE = 15.0
STEP = 0.02

# the segments that stand for the ring's: the last before the NAND, the first
# after it, and one for each segment between them
LAST, FIRST, MIDDLE = "last", "first", "middle"
MEASURED = (LAST, "nand", "output", FIRST, MIDDLE)
SUPPLIES = {"drive": "VDRIVE", LAST: "VLAST", "nand": "VNAND", "output": "VOUTPUT", FIRST: "VFIRST",
            MIDDLE: "VMIDDLE", "tail": "VTAIL"}
FIGURES = ("fall_start", "rise_start", "rise_end", "rise_peak", "fall_peak",
           *(f"{name}_{edge}" for name in MEASURED for edge in ("rise", "fall")))
LINE = re.compile(r"^chain (\w+) (\S+)$")


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Loads:
    """A segment input net's whole load, and the routing of a segment input net and of an inner net, in pF."""
    segment: float
    segment_routing: float
    inner_routing: float


@dataclass
class Estimate:
    """Charge per half-period of the ring's output in pC, energy per cycle in pJ and peaks in uA."""
    rise_charge: float
    fall_charge: float
    energy: float
    rise_peak: float
    fall_peak: float
    parts: dict


def cell_netlist(cell, extracted=EXTRACTED):
    try:
        return schematic.read(Path(extracted) / f"{cell}.spice", cell)
    except schematic.SchematicError as error:
        raise ChainError(str(error)) from None


def own_capacitance(cell, tied=(), extracted=EXTRACTED):
    """Capacitance in pF that a cell's own netlist holds on each port; one between two tied ports is shorted."""
    circuit = cell_netlist(cell, extracted)
    found = {port: 0.0 for port in circuit.ports}
    for device in circuit.devices.values():
        if device.kind != "capacitor" or set(device.nets) <= set(tied):
            continue
        for net in set(device.nets) & set(found):
            found[net] += device.params["value"] * 1e12
    return found


def own_gates(cell, pin, extracted=EXTRACTED):
    """The MOS gates on a port of a cell's own netlist."""
    return sum(1 for device in cell_netlist(cell, extracted).mos() if device.gate == pin)


def tree_nets(topology):
    """The nets of a segment as lists of (cell, pin, the instance's other pins on the net): the input net with the
    output's driver, and the inner nets."""
    segment = rings.segment("s", topology, ["input"] * rings.SIGNALS, "output")
    nets = {}
    for instance in segment.instances:
        for pin, net in instance.pins.items():
            tied = tuple(other for other, same in instance.pins.items() if same == net)
            nets.setdefault(net, []).append((instance.cell, pin, tied))
    driver = nets.pop("output")
    return nets.pop("input") + driver, list(nets.values())


def own_on_net(pins, extracted=EXTRACTED):
    """What the cells' own netlists hold on one net, in pF."""
    return sum(own_capacitance(cell, tied, extracted)[pin] for cell, pin, tied in pins)


def instance_line(instance, supply, extracted):
    """One cell of the chain, wired in the port order of its extracted netlist."""
    path = (Path(extracted) / f"{instance.cell}.spice").resolve()
    if not path.is_file():
        raise ChainError(f"{path} is missing (run signoff extract signoff/hvst.toml {instance.cell})")
    try:
        ports = ngspice.ports(path, instance.cell)
    except ngspice.NgspiceError as error:
        raise ChainError(str(error)) from None
    wired = dict(instance.pins, VDD=supply, VSS="VSS")
    missing = [port for port in ports if port not in wired]
    if missing:
        raise ChainError(f"{path}: the chain leaves port {' '.join(missing)} of {instance.cell} open")
    return f"X{instance.name} {' '.join(wired[port] for port in ports)} {instance.cell}"


def segment_lines(name, topology, source, output, supply, loads, extracted):
    """A segment on its own supply, its inner nets loaded with the inner routing."""
    try:
        segment = rings.segment(name, topology, [source] * rings.SIGNALS, output)
    except rings.RingError as error:
        raise ChainError(str(error)) from None
    lines = [instance_line(instance, supply, extracted) for instance in segment.instances]
    inner = sorted({net for instance in segment.instances for net in instance.pins.values()} - {source, output})
    lines += [f"C{net} {net} 0 {loads.inner_routing:.6g}p" for net in inner]
    return lines


def cells(topology):
    return sorted({cell for level in rings.TREES[topology] for cell in level} | {NAND, INVERTER, BUFFER})


def deck(topology, condition, loads, extracted=EXTRACTED):
    """The chain of a topology: a driving segment, the ring's last segment with the NAND and the output
    stage on its output, and the first, a middle and a tail segment after the NAND."""
    vdd = condition.vdd
    half = vdd / 2
    lines = [f"* chain of {topology} segments at {condition.name}", corners.header(condition.process),
             f".temp {condition.temp}"]
    lines += [f".include {(Path(extracted) / f'{cell}.spice').resolve()}" for cell in cells(topology)]
    lines += [f"V{name} {node} 0 {vdd:g}" for name, node in SUPPLIES.items()] + ["Vss VSS 0 0"]
    points = ["0 0"]
    level = 0.0
    for time in EDGES_AT:
        points += [f"{time:g}n {level:g}", f"{time + INPUT_EDGE:g}n {vdd - level:g}"]
        level = vdd - level
    lines.append(f"Vin in 0 PWL({' '.join(points)})")

    # the ring's last segment drives the NAND and the output stage, the NAND drives the first segment
    lines += segment_lines("drive", topology, "in", "drive_y", SUPPLIES["drive"], loads, extracted)
    lines.append(f"Cdrive_y drive_y 0 {loads.segment_routing:.6g}p")
    lines += segment_lines(LAST, topology, "drive_y", "last_y", SUPPLIES[LAST], loads, extracted)
    lines += [f"Clast_y last_y 0 {loads.segment_routing:.6g}p",
              instance_line(rings.Instance("nand", NAND, {"A": SUPPLIES["nand"], "B": "last_y", "Y": "nand_y"}),
                            SUPPLIES["nand"], extracted),
              f"Cnand_y nand_y 0 {loads.segment_routing:.6g}p",
              instance_line(rings.Instance("inverter", INVERTER, {"A": "last_y", "Y": "inverter_y"}),
                            SUPPLIES["output"], extracted),
              f"Cinverter_y inverter_y 0 {loads.inner_routing:.6g}p",
              instance_line(rings.Instance("buffer", BUFFER, {"A": "inverter_y", "X": "out"}), SUPPLIES["output"],
                            extracted),
              f"Cout out 0 {loads.inner_routing:.6g}p"]
    lines += segment_lines(FIRST, topology, "nand_y", "first_y", SUPPLIES[FIRST], loads, extracted)
    lines.append(f"Cfirst_y first_y 0 {loads.segment_routing:.6g}p")
    lines += segment_lines(MIDDLE, topology, "first_y", "middle_y", SUPPLIES[MIDDLE], loads, extracted)
    lines.append(f"Cmiddle_y middle_y 0 {loads.segment_routing:.6g}p")
    lines += segment_lines("tail", topology, "middle_y", "tail_y", SUPPLIES["tail"], loads, extracted)
    lines.append(f"Ctail_y tail_y 0 {loads.segment:.6g}p")

    stop = EDGES_AT[-1] + SETTLE
    ring = [f"i({SUPPLIES[name]})" for name in (*MEASURED, "tail")]
    lines += [".control", f"tran {STEP * 1000:g}p {stop:g}n 0 {STEP * 1000:g}p",
              f"meas tran fall_start when v(out)={half:g} fall=1 td={EDGES_AT[0]:g}n",
              f"meas tran rise_start when v(out)={half:g} rise=1 td={EDGES_AT[1]:g}n",
              f"meas tran rise_end when v(out)={half:g} fall=1 td={EDGES_AT[2]:g}n",
              f"let ring = -({' + '.join(ring)})",
              "meas tran rise_peak max ring from=$&rise_start to=$&rise_end",
              "meas tran fall_peak max ring from=$&fall_start to=$&rise_start"]
    for name in MEASURED:
        source = SUPPLIES[name]
        lines += [f"meas tran {name}_rise integ i({source}) from=$&rise_start to=$&rise_end",
                  f"meas tran {name}_fall integ i({source}) from=$&fall_start to=$&rise_start"]
    lines += [f'echo "chain {name} $&{name}"' for name in FIGURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measured(output, source):
    """Every figure of the chain's run by name, in the run's units; a missing or unreadable one fails."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or match.group(1) in found:
            raise ChainError(f"{source}: '{line.strip()}' is unreadable or repeated")
        found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ChainError(f"{source}: no figure {', '.join(missing)}")
    if not found["fall_start"] < found["rise_start"] < found["rise_end"]:
        raise ChainError(f"{source}: the output's edges at {found['fall_start']:.4g}, {found['rise_start']:.4g} and "
                         f"{found['rise_end']:.4g} s are not in order")
    return found


def estimate(found, vdd, segments=rings.SEGMENTS):
    """The ring's figures from the chain: the middle segment stands for every segment but the first and the last."""
    parts = {}
    for edge in ("rise", "fall"):
        for name in MEASURED:
            parts[f"{name}_{edge}"] = -found[f"{name}_{edge}"] * 1e12
    weights = {LAST: 1, "nand": 1, "output": 1, FIRST: 1, MIDDLE: segments - 2}
    charges = {edge: sum(weight * parts[f"{name}_{edge}"] for name, weight in weights.items())
               for edge in ("rise", "fall")}
    return Estimate(charges["rise"], charges["fall"], (charges["rise"] + charges["fall"]) * vdd,
                    found["rise_peak"] * 1e6, found["fall_peak"] * 1e6, parts)


def run(topology, condition, loads, folder, extracted=EXTRACTED):
    work = ngspice.run_folder(Path(folder) / f"chain_{topology}")
    path = work / "chain.sp"
    path.write_text(deck(topology, condition, loads, extracted))
    try:
        output = ngspice.run(path, work)
    except ngspice.NgspiceError as error:
        raise ChainError(str(error)) from None
    return estimate(measured(output, str(path)), condition.vdd)
