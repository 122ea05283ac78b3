import re
from dataclasses import dataclass, field
from pathlib import Path

from hvst import kit, schematic

SUPPLIES = ("VDD", "VSS")
KINDS = ("nmos", "pmos", "capacitor")
SAFE = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CutError(Exception):
    pass


@dataclass
class Ring:
    """One ring's part of the block: its nets and devices, and the capacitors it grounds."""
    name: str
    enable: str
    output: str
    nets: set = field(default_factory=set)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    grounded: list = field(default_factory=list)

    def coupling(self, other):
        """Capacitance in F from this ring's nets to the nets of other, a ring name, or None for the rest."""
        return sum(capacitor.params["value"] for capacitor, owner in self.grounded if owner == other)


@dataclass
class Split:
    block: schematic.Subckt
    rings: dict
    stops: tuple
    rest: list = field(default_factory=list)
    shared: list = field(default_factory=list)


def read(path):
    """The flat block netlist that Magic writes: one .subckt of hv MOS devices and capacitors."""
    text = kit.read_text(path, CutError, "extracted netlist")
    try:
        found = schematic.parse(text, str(path))
    except schematic.SchematicError as error:
        raise CutError(f"garbled extraction: {error}") from None
    if len(found) != 1:
        raise CutError(f"{path}: {len(found)} .subckt in the extraction, expected one flat one")
    circuit = next(iter(found.values()))
    if not circuit.mos():
        raise CutError(f"{path}: .subckt {circuit.name} holds no MOS device")
    for device in circuit.devices.values():
        if device.kind not in KINDS:
            raise CutError(f"{path}: {device.name} is a {device.kind}, not an hv MOS device or a capacitor")
        # the models take the extraction's overlap and fringe capacitance only with pre_layout=0
        if device.kind != "capacitor" and device.params.get("pre_layout") != 0:
            raise CutError(f"{path}: {device.name} has no pre_layout=0, so its model would add the overlap and "
                           f"fringe capacitance that the extraction already holds")
    return circuit


def reach(circuit, start, stops):
    """Nets and MOS devices connected to start through device terminals, not passing the stop nets."""
    return walk(circuit.mos(), [start], stops)


def split(circuit, rings, supplies=SUPPLIES, ties=()):
    """Each ring of rings (name to enable and output net) cut from the block by connectivity.

    The walk stops at the supplies and the tie outputs, the only nets that the
    rings share. A capacitor from a ring's net to a net outside it is grounded
    in that ring's cut; one between two rings is grounded in both and counted
    once, in shared.
    """
    stops = set(supplies) | set(ties)
    nets = {net for device in circuit.devices.values() for net in device.nets}
    for net in sorted(stops - nets):
        raise CutError(f"{circuit.source}: no net {net} among the supplies and tie outputs")

    found = {}
    for name, (enable, output) in rings.items():
        for role, net in (("enable", enable), ("output", output)):
            if net not in nets:
                raise CutError(f"{circuit.source}: ring {name}: no {role} net {net}")
            if net in stops:
                raise CutError(f"ring {name}: its {role} net {net} is a supply or a tie output")
        ring = Ring(name, enable, output)
        ring.nets, ring.devices = reach(circuit, enable, stops)
        if output not in ring.nets:
            raise CutError(f"ring {name}: output {output} is not connected to enable {enable}")
        found[name] = ring

    return assign(circuit, found, stops, "ring")


def assign(circuit, found, stops, kind):
    """The split of the block into the parts found, each holding its own nets, and every capacitor placed.

    A capacitor to a supply or a tie output stays with its part, one to a net
    of no part is grounded, and one between two parts is grounded in both.
    """
    owner = {}
    for part in found.values():
        for net in part.nets:
            if net in owner:
                raise CutError(f"{kind} {part.name} touches net {net} of {kind} {owner[net]}, which is neither a "
                               f"supply nor a tie output")
            owner[net] = part.name

    result = Split(circuit, found, tuple(sorted(stops)))
    taken = {device.name for part in found.values() for device in part.devices}
    result.rest = [device for device in circuit.mos() if device.name not in taken]
    for capacitor in (d for d in circuit.devices.values() if d.kind == "capacitor"):
        first, second = (owner.get(net) for net in capacitor.nets)
        if first is None and second is None:
            result.rest.append(capacitor)
        elif first is None or second is None:
            part = found[first or second]
            outside = next(net for net in capacitor.nets if net not in part.nets)
            if outside in stops:
                part.capacitors.append(capacitor)
            else:
                part.grounded.append((capacitor, None))
        elif first == second:
            found[first].capacitors.append(capacitor)
        else:
            found[first].grounded.append((capacitor, second))
            found[second].grounded.append((capacitor, first))
            result.shared.append(capacitor)
    return result


def balance(result):
    """Problems of the accounting: own devices and capacitors of the cuts, the rest and the shared add up to the block's."""
    problems = []
    block = list(result.block.devices.values())
    parts = [d for ring in result.rings.values() for d in ring.devices + ring.capacitors] + result.rest
    parts += [c for ring in result.rings.values() for c, other in ring.grounded if other is None]
    parts += result.shared
    names = [d.name for d in parts]
    if sorted(names) != sorted(d.name for d in block):
        missing = sorted({d.name for d in block} - set(names))
        twice = sorted({name for name in names if names.count(name) > 1})
        problems.append(f"the cuts and the rest hold {len(parts)} devices, the block {len(block)} "
                        f"(missing {', '.join(missing[:5]) or 'none'}, twice {', '.join(twice[:5]) or 'none'})")
    total = sum(d.params["value"] for d in block if d.kind == "capacitor")
    summed = sum(d.params["value"] for d in parts if d.kind == "capacitor")
    if abs(total - summed) > 1e-6 * max(total, 1e-18):
        problems.append(f"the cuts and the rest hold {summed * 1e15:.4f} fF of capacitance, the block "
                        f"{total * 1e15:.4f} fF")
    return problems


def names(nets, keep):
    """A SPICE-safe name for every net: kept where it is one, else n1, n2 and so on."""
    taken = {net for net in nets if SAFE.fullmatch(net)} | set(keep)
    found, count = {}, 0
    for net in sorted(nets):
        if net in taken:
            found[net] = net
            continue
        count += 1
        while f"n{count}" in taken:
            count += 1
        found[net] = f"n{count}"
    for net in keep:
        if not SAFE.fullmatch(net):
            raise CutError(f"port net {net} is no SPICE name")
    return found


def ports(result, name):
    ring = result.rings[name]
    touched = {net for device in ring.devices + ring.capacitors for net in device.nets}
    touched |= {net for capacitor, _ in ring.grounded for net in capacitor.nets}
    return [ring.enable, ring.output] + [net for net in result.stops if net in touched or net in SUPPLIES]


def value(number):
    return f"{number:.6g}"


def text(result, name, source):
    """The cut netlist of one ring as a .subckt named ring_NAME on its enable, output, supplies and tie outputs."""
    ring = result.rings[name]
    outer = ports(result, name)
    nets = ring.nets | set(outer)
    nets |= {net for capacitor in ring.capacitors for net in capacitor.nets}
    renamed = names(nets, outer)
    lines = [f"* ring {name} cut from {source}, enable {ring.enable}, output {ring.output}",
             f"* coupling to other rings, grounded: {other_rings(ring) * 1e15:.4f} fF",
             f"* coupling to the rest of the block, grounded: {ring.coupling(None) * 1e15:.4f} fF"]
    lines += [f"* net {renamed[net]} {net}" for net in sorted(nets) if renamed[net] != net]
    lines.append(f".subckt ring_{name} {' '.join(renamed[net] for net in outer)}")
    for device in ring.devices:
        model = kit.DEVICES[device.kind]
        params = " ".join(f"{key}={value(number)}" for key, number in device.params.items())
        lines.append(f"{device.name} {' '.join(renamed[net] for net in device.nets)} {model} {params}")
    for capacitor in ring.capacitors:
        lines.append(f"{capacitor.name} {' '.join(renamed[net] for net in capacitor.nets)} "
                     f"{value(capacitor.params['value'])}")
    for capacitor, _ in ring.grounded:
        inside = next(net for net in capacitor.nets if net in ring.nets)
        lines.append(f"{capacitor.name} {renamed[inside]} 0 {value(capacitor.params['value'])}")
    lines += [".ends", ""]
    return "\n".join(lines), renamed


def other_rings(ring):
    return sum(capacitor.params["value"] for capacitor, other in ring.grounded if other is not None)


def write(result, folder, source):
    """Every ring's cut netlist as ring_NAME.spice in folder; the renamed nets of each ring by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    renamed = {}
    for name in result.rings:
        body, renamed[name] = text(result, name, source)
        (folder / f"ring_{name}.spice").write_text(body)
    return renamed


# open segments

OWN_SUPPLY = "VDD_SEGMENT"
OWN_OUTPUT = "segment_y"


@dataclass
class Open:
    """An open segment's part of the block: from its inputs to the end net that it must reach.

    own names the MOS devices of the segment itself, up to its output net;
    the rest of the part is its load. driven holds the nets that the segment
    drives, its output among them.
    """
    name: str
    inputs: tuple
    end: str
    nets: set = field(default_factory=set)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    output: str = ""
    own: set = field(default_factory=set)
    driven: set = field(default_factory=set)

    def coupling(self, other):
        return sum(capacitor.params["value"] for capacitor, owner in self.grounded if owner == other)


def walk(devices, starts, stops):
    """Nets and devices of a device list connected to any of starts through device terminals."""
    touching = {}
    for device in devices:
        for net in set(device.nets) - stops:
            touching.setdefault(net, []).append(device)
    nets, found = set(starts), {}
    queue = list(starts)
    while queue:
        net = queue.pop()
        for device in touching.get(net, []):
            if device.name in found:
                continue
            found[device.name] = device
            for other in set(device.nets) - stops - nets:
                nets.add(other)
                queue.append(other)
    return nets, list(found.values())


def split_open(circuit, segments, supplies=SUPPLIES, ties=()):
    """Each open segment of segments (name to its input nets and end net) cut from the block by connectivity.

    The walk starts at every input and stops at the supplies and tie outputs,
    as for the rings. Capacitors are taken and grounded as split does.
    """
    stops = set(supplies) | set(ties)
    nets = {net for device in circuit.devices.values() for net in device.nets}
    for net in sorted(stops - nets):
        raise CutError(f"{circuit.source}: no net {net} among the supplies and tie outputs")

    found = {}
    for name, (inputs, end) in segments.items():
        if not inputs:
            raise CutError(f"open segment {name} has no input")
        for role, net in [("input", net) for net in inputs] + [("end", end)]:
            if net not in nets:
                raise CutError(f"{circuit.source}: open segment {name}: no {role} net {net}")
            if net in stops:
                raise CutError(f"open segment {name}: its {role} net {net} is a supply or a tie output")
        part = Open(name, tuple(inputs), end)
        part.nets, part.devices = walk(circuit.mos(), inputs, stops)
        if end not in part.nets:
            raise CutError(f"open segment {name}: end {end} is not connected to its inputs")
        found[name] = part

    return assign(circuit, found, stops, "open segment")


def own_output(part, count, stops):
    """The net that ends the segment itself: alone it parts the inputs from the end, with count MOS devices before it.

    The segment's output drives its load's inputs, so it is the only such net
    behind which the segment's own transistors, and no more, stand.
    """
    candidates = sorted(part.nets - set(part.inputs) - {part.end} - stops)
    found = []
    for net in candidates:
        nets, devices = walk(part.devices, part.inputs, stops | {net})
        if part.end not in nets and len(devices) == count:
            found.append((net, nets, devices))
    if len(found) != 1:
        names = ", ".join(net for net, _, _ in found) or "none"
        raise CutError(f"open segment {part.name}: {len(found)} nets part its inputs from {part.end} behind exactly "
                       f"{count} MOS devices, not one ({names})")
    net, nets, devices = found[0]
    part.output = net
    part.own = {device.name for device in devices}
    part.driven = (nets - set(part.inputs)) | {net}
    return net


def open_ports(result, name):
    """The ports of an open segment's cut: its inputs, its output, the end, the supplies and the tie outputs it touches."""
    part = result.rings[name]
    touched = {net for device in part.devices + part.capacitors for net in device.nets}
    touched |= {net for capacitor, _ in part.grounded for net in capacitor.nets}
    ties = [net for net in result.stops if net not in SUPPLIES and net in touched]
    return list(part.inputs) + [OWN_OUTPUT, part.end, *SUPPLIES, OWN_SUPPLY] + ties


def own_supply(device, part):
    """True where a capacitor to VDD is charged by the segment itself, from a net that it drives."""
    nets = set(device.nets)
    return "VDD" in nets and len(nets) == 2 and bool(nets & part.driven)


def open_text(result, name, source):
    """The cut netlist of one open segment as a .subckt named open_NAME.

    The segment's own devices, and its capacitors between VDD and the nets it
    drives, take their VDD from OWN_SUPPLY, so the current of the segment is
    told apart from that of its load.
    """
    part = result.rings[name]
    if not part.output:
        raise CutError(f"open segment {name}: its own output is not found yet")
    outer = open_ports(result, name)
    nets = part.nets | {net for net in outer if net not in (OWN_OUTPUT, OWN_SUPPLY)}
    nets |= {net for capacitor in part.capacitors for net in capacitor.nets}
    renamed = names(nets - {part.output}, [net for net in outer if net not in (OWN_OUTPUT, OWN_SUPPLY)])
    if OWN_OUTPUT in renamed.values() or OWN_SUPPLY in renamed.values():
        raise CutError(f"open segment {name}: a net of the block is named {OWN_OUTPUT} or {OWN_SUPPLY}")
    renamed[part.output] = OWN_OUTPUT

    def supplied(device, own):
        return " ".join(OWN_SUPPLY if own and net == "VDD" else renamed[net] for net in device.nets)

    lines = [f"* open segment {name} cut from {source}, inputs {' '.join(part.inputs)}, end {part.end}",
             f"* own output {part.output} as {OWN_OUTPUT}; {len(part.own)} own MOS devices on {OWN_SUPPLY}",
             f"* coupling to other open segments, grounded: {other_rings(part) * 1e15:.4f} fF",
             f"* coupling to the rest of the block, grounded: {part.coupling(None) * 1e15:.4f} fF"]
    lines += [f"* net {renamed[net]} {net}" for net in sorted(nets | {part.output}) if renamed[net] != net]
    lines.append(f".subckt open_{name} {' '.join(outer)}")
    for device in part.devices:
        model = kit.DEVICES[device.kind]
        params = " ".join(f"{key}={value(number)}" for key, number in device.params.items())
        lines.append(f"{device.name} {supplied(device, device.name in part.own)} {model} {params}")
    for capacitor in part.capacitors:
        lines.append(f"{capacitor.name} {supplied(capacitor, own_supply(capacitor, part))} "
                     f"{value(capacitor.params['value'])}")
    for capacitor, _ in part.grounded:
        inside = next(net for net in capacitor.nets if net in part.nets)
        lines.append(f"{capacitor.name} {renamed[inside]} 0 {value(capacitor.params['value'])}")
    lines += [".ends", ""]
    return "\n".join(lines), renamed


def write_open(result, folder, source):
    """Every open segment's cut netlist as open_NAME.spice in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in result.rings:
        body, _ = open_text(result, name, source)
        (folder / f"open_{name}.spice").write_text(body)
