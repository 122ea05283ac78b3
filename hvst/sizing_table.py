import csv
import math
from dataclasses import dataclass
from pathlib import Path

from hvst import cells, corners, kit, report, schematic

SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40, 25, 125)
SCALES = (1, 2)
POLARITIES = ("p", "n")
REPORT = Path("reports/sizing.csv")
MARGIN = 1.5

# hv model range, um
WIDTH_RANGE = (0.3, 10.0)
LENGTH_MAX = 10.0
LENGTH_MIN = {"n": 0.45, "p": 0.40}

WEAK = {"n": "XMNW", "p": "XMPW"}
COLUMNS = ("cell", "polarity", "process", "vdd", "temp", "scale", "critical_ratio", "opposing_sum", "k")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    polarity: str
    condition: corners.Condition
    scale: int
    critical_ratio: float
    opposing_sum: float

    @property
    def k(self):
        return self.critical_ratio / self.opposing_sum

    @property
    def key(self):
        return (self.cell, self.polarity, self.condition, self.scale)


def conditions():
    return [corners.Condition(p, v, t) for p in corners.PROCESSES for v in SUPPLIES for t in TEMPERATURES]


def sized_cells():
    return [cell for cell in cells.CELLS if cell.topology in ("C", "GM")]


def topology(name):
    cell = cells.find(name)
    if cell is None or cell.topology not in ("C", "GM"):
        raise SizingError(f"{name} is not a cell with a weak inverter")
    return cell.topology


def keys():
    """Every (cell, polarity, condition, scale) of the full sweep."""
    return [(cell.name, polarity, condition, scale)
            for cell in sized_cells() for polarity in POLARITIES for condition in conditions() for scale in SCALES]


def number(value):
    return f"{value:.5g}"


def write_report(rows, path, command):
    lines = report.stamp("python -m hvst.sizing sweep", command) + [",".join(COLUMNS)]
    for row in sorted(rows, key=lambda r: r.key):
        lines.append(",".join([row.cell, row.polarity, row.condition.process, f"{row.condition.vdd:g}",
                               str(row.condition.temp), str(row.scale), number(row.critical_ratio),
                               number(row.opposing_sum), number(row.k)]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def parse_number(text, column, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"{where}: unreadable {column} '{text}'") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: unreadable {column} '{text}'")
    return value


def read_report(path=REPORT, complete=True):
    text = kit.read_text(path, SizingError, "sizing table")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise SizingError(f"{path}: no table")
    reader = csv.reader(lines)
    heading = tuple(next(reader))
    if heading != COLUMNS:
        missing = [c for c in COLUMNS if c not in heading]
        raise SizingError(f"{path}: columns {', '.join(heading)} differ from {', '.join(COLUMNS)}"
                          + (f" (missing {', '.join(missing)})" if missing else ""))
    rows = {}
    for line_number, fields in enumerate(reader, start=2):
        where = f"{path}, row {line_number}"
        if len(fields) != len(COLUMNS):
            raise SizingError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, fields))
        if entry["cell"] not in [c.name for c in sized_cells()]:
            raise SizingError(f"{where}: unknown cell '{entry['cell']}'")
        if entry["polarity"] not in POLARITIES:
            raise SizingError(f"{where}: unknown polarity '{entry['polarity']}'")
        try:
            temp = corners.temperature(entry["temp"], where)
        except corners.CornerError as error:
            raise SizingError(str(error)) from None
        condition = corners.Condition(entry["process"], parse_number(entry["vdd"], "vdd", where), temp)
        if condition not in conditions():
            raise SizingError(f"{where}: unknown condition {entry['process']}, {entry['vdd']} V, {entry['temp']} C")
        scale = parse_number(entry["scale"], "scale", where)
        if scale not in SCALES:
            raise SizingError(f"{where}: unknown scale '{entry['scale']}'")
        row = Row(entry["cell"], entry["polarity"], condition, int(scale),
                  parse_number(entry["critical_ratio"], "critical_ratio", where),
                  parse_number(entry["opposing_sum"], "opposing_sum", where))
        if row.critical_ratio <= 0 or row.opposing_sum <= 0:
            raise SizingError(f"{where}: critical_ratio and opposing_sum must be positive")
        if row.key in rows:
            raise SizingError(f"{where}: {row.cell} {row.polarity} {condition.name} x{row.scale} stands twice")
        rows[row.key] = row
    if complete:
        missing = [key for key in keys() if key not in rows]
        if missing:
            cell, polarity, condition, scale = missing[0]
            raise SizingError(f"{path}: {len(missing)} rows missing, the first {cell} {polarity} {condition.name} "
                              f"x{scale}")
    return list(rows.values())


def derived(rows):
    """The row with the largest K for each topology and polarity."""
    best = {}
    for row in rows:
        key = (topology(row.cell), row.polarity)
        if key not in best or row.k > best[key].k:
            best[key] = row
    return best


def k_conditions(rows, kind=None):
    """Conditions that set K, of every coefficient or of one topology, each once, the weak nMOS's first."""
    best = derived(rows)
    return list(dict.fromkeys(row.condition for (topology, _), row in sorted(best.items())
                              if kind in (None, topology)))


# weak devices and their margins

def opposing(name, polarity):
    cell = cells.find(name)
    prefix = "XMN" if polarity == "p" else "XMP"
    if topology(name) == "GM":
        return (f"{prefix}1", f"{prefix}F")
    return tuple(f"{prefix}{k}" for k in range(1, cell.inputs + 1))


def devices(circuit, names):
    missing = [name for name in names if name not in circuit.devices]
    if missing:
        raise SizingError(f"{circuit.source}: {circuit.name} has no {', '.join(missing)}")
    return [circuit.devices[name] for name in names]


def ratio(device):
    return device.l / device.w


def opposing_sum(circuit, polarity, scale=1):
    return sum(ratio(device) / scale for device in devices(circuit, opposing(circuit.name, polarity)))


def margin(weak_ratio, k, opposing):
    return weak_ratio / (k * opposing)


def margin_holds(value):
    return value >= MARGIN - 1e-9


@dataclass(frozen=True)
class Margin:
    cell: str
    polarity: str
    width: float
    length: float
    k: float
    opposing_sum: float

    @property
    def ratio(self):
        return self.length / self.width

    @property
    def value(self):
        return margin(self.ratio, self.k, self.opposing_sum)

    @property
    def on_path(self):
        return on_path(self.width, self.length, self.polarity)

    @property
    def holds(self):
        return margin_holds(self.value) and self.on_path


def on_path(width, length, polarity):
    # K was measured only where the sweep went, and a device of the same L/W
    # that is both wider and longer can be stronger
    least_w = WIDTH_RANGE[0]
    return math.isclose(width, least_w, abs_tol=1e-9) or math.isclose(length, LENGTH_MIN[polarity], abs_tol=1e-9)


def margins(rows, schematics="cells"):
    found = []
    best = derived(rows)
    for cell in sized_cells():
        circuit = schematic.read(Path(schematics) / f"{cell.name}.spice", cell.name)
        for polarity in POLARITIES:
            if (cell.topology, polarity) not in best:
                raise SizingError(f"no K for {cell.topology} {polarity} in the sizing table")
            weak = devices(circuit, [WEAK[polarity]])[0]
            found.append(Margin(cell.name, polarity, weak.w, weak.l, best[(cell.topology, polarity)].k,
                                opposing_sum(circuit, polarity)))
    return found
