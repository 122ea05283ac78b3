import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from hvst import kit, ngspice, report, schematic

# Magic's routing part of a net may differ from OpenRCX's total by this share
# of OpenRCX's figure, and so may the median ratio over every net that both
# name; a factor of 2 either way lies far outside it
TOLERANCE = 0.20
SPEF = Path("build/rings/results/hvst/rings/base/6_final.spef")
MAGIC = Path("build/rings/rings.spice")
# a net outside the tolerance stands open only under a row of this key with
# the net's name; the median of all nets cannot stand open
NET_KEY = "plan:platform:rcx_nets"
UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "F": 1e15}


class RcxError(Exception):
    pass


@dataclass
class SpefNet:
    name: str
    total: float
    ports: tuple
    pins: tuple


@dataclass
class Comparison:
    net: str
    rcx: float
    magic: float
    cells: float
    pins: tuple

    @property
    def routing(self):
        """Magic's capacitance of the net less what the cells on it hold in their own extraction."""
        return self.magic - self.cells

    @property
    def ratio(self):
        return self.routing / self.rcx

    def within(self, tolerance=TOLERANCE):
        return abs(self.routing - self.rcx) <= tolerance * self.rcx


def read_spef(path):
    """Every net of a SPEF: its total capacitance in fF, its ports, and its cell pins as (cell, pin)."""
    text = kit.read_text(path, RcxError, "SPEF")
    if not text.startswith("*SPEF"):
        raise RcxError(f"{path}: not a SPEF (no *SPEF header)")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise RcxError(f"{path}: no *C_UNIT in F, PF or FF")
    try:
        scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    except ValueError:
        raise RcxError(f"{path}: garbled *C_UNIT '{unit.group(0).strip()}'") from None
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))

    def name(word):
        return names.get(word[1:], word) if word.startswith("*") and word[1:].isdigit() else word

    nets = {}
    blocks = re.split(r"^(?=\*D_NET\b)", text, flags=re.M)[1:]
    if not blocks:
        raise RcxError(f"{path}: no *D_NET")
    for block in blocks:
        lines = block.splitlines()
        words = lines[0].split()
        if len(words) != 3 or "*END" not in (line.strip() for line in lines):
            raise RcxError(f"{path}: garbled net '{lines[0].strip()[:80]}'")
        net = name(words[1])
        try:
            total = float(words[2]) * scale
        except ValueError:
            raise RcxError(f"{path}: net {net}: total capacitance '{words[2]}' is not a number") from None
        ports, pins = [], []
        section = None
        for line in lines[1:]:
            parts = line.split()
            if not parts:
                continue
            if parts[0] in ("*CONN", "*CAP", "*RES", "*END"):
                section = parts[0]
            elif section == "*CONN" and parts[0] == "*P":
                ports.append(name(parts[1]))
            elif section == "*CONN" and parts[0] == "*I":
                if "*D" not in parts or parts.index("*D") + 1 >= len(parts) or ":" not in parts[1]:
                    raise RcxError(f"{path}: net {net}: the pin '{line.strip()}' names no cell")
                pin = parts[1].rsplit(":", 1)[1]
                pins.append((parts[parts.index("*D") + 1], pin))
        if net in nets:
            raise RcxError(f"{path}: net {net} stands twice")
        nets[net] = SpefNet(net, total, tuple(ports), tuple(pins))
    return nets


def capacitance(path, what):
    """Capacitance in fF on each net of the one .subckt of a Magic netlist, coupling counted on both nets."""
    text = kit.read_text(path, RcxError, what)
    try:
        found = schematic.parse(text, str(path))
    except schematic.SchematicError as error:
        raise RcxError(f"garbled {what}: {error}") from None
    if len(found) != 1:
        raise RcxError(f"{path}: {len(found)} .subckt in the {what}, expected one")
    circuit = next(iter(found.values()))
    totals = {}
    for device in circuit.devices.values():
        if device.kind != "capacitor":
            continue
        for net in device.nets:
            totals[net] = totals.get(net, 0.0) + device.params["value"] * 1e15
    if not totals:
        raise RcxError(f"{path}: no capacitor in the {what}")
    return circuit, totals


def cell_pins(cell, extracted):
    """Capacitance in fF on each port of a cell in its own Magic extraction."""
    path = Path(extracted) / f"{cell}.spice"
    circuit, totals = capacitance(path, f"extraction of {cell}")
    return {port: totals.get(port, 0.0) for port in circuit.ports}


def compare(net, spef, magic, extracted):
    """One net in both extractions; the cells' own pin capacitance, which OpenRCX leaves out, is taken off Magic's."""
    if net not in spef:
        raise RcxError(f"net {net} is not in the SPEF")
    if net not in magic:
        raise RcxError(f"net {net} is not in Magic's netlist")
    found = spef[net]
    if found.total <= 0:
        raise RcxError(f"net {net} has no capacitance in the SPEF")
    cells = 0.0
    for cell, pin in found.pins:
        pins = cell_pins(cell, extracted)
        if pin not in pins:
            raise RcxError(f"{cell} has no port {pin} in its extraction")
        cells += pins[pin]
    return Comparison(net, found.total, magic[net], cells, found.pins)


def shared(spef, magic):
    """The nets with cell pins that both extractions name, longest route first by OpenRCX's capacitance."""
    found = [net for net in spef if net in magic and spef[net].pins]
    if not found:
        raise RcxError("no net with cell pins stands in both the SPEF and Magic's netlist")
    return sorted(found, key=lambda net: (-spef[net].total, net))


def describe(found):
    return (f"{found.net}: OpenRCX {found.rcx:.3f} fF, Magic {found.magic:.3f} fF less {found.cells:.3f} fF "
            f"in the cells' own pins ({', '.join('/'.join(pin) for pin in found.pins)}) = {found.routing:.3f} fF, "
            f"ratio {found.ratio:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.rcx",
                                     description="Routed nets' capacitance from OpenRCX against Magic's.")
    parser.add_argument("--spef", default=str(SPEF), help="OpenRCX's SPEF of the routed block")
    parser.add_argument("--magic", default=str(MAGIC), help="Magic's flat extraction of the same block")
    parser.add_argument("--extracted", default=str(ngspice.EXTRACTED), help="the cells' own Magic extractions")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--pending", default=report.PENDING)
    args = parser.parse_args(argv)
    try:
        spef = read_spef(args.spef)
        _, magic = capacitance(args.magic, "Magic netlist")
        found = [compare(net, spef, magic, args.extracted) for net in shared(spef, magic)]
        keys = report.pending_keys(args.pending)
    except (RcxError, report.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ratios = [net.ratio for net in found]
    middle = statistics.median(ratios)
    print(f"the longest shared route, {describe(found[0])}")
    print(f"{len(found)} nets that both name: ratio {min(ratios):.3f} to {max(ratios):.3f}, median {middle:.3f}")
    failures = [(f"{NET_KEY}:{net.net}", f"{describe(net)}, outside 1 +- {args.tolerance:g}")
                for net in found if not net.within(args.tolerance)]
    status = report.verdict(failures, keys, sys.stdout, sys.stderr)
    if abs(middle - 1) > args.tolerance:
        print(f"error: the median ratio {middle:.3f} of {len(found)} nets is outside 1 +- {args.tolerance:g}",
              file=sys.stderr)
        return 1
    print(f"the median ratio {middle:.3f} is within 1 +- {args.tolerance:g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
