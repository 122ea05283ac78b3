import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hvst import cells, kit

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_dfrbp_1")
TRACK_PITCH = 0.48
WIRE_WIDTH = 0.20
WIRE_SPACE = 0.21


class DensityError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    name: str
    width: float
    height: float
    gates: int
    activ: float
    metal2_tracks: int

    @property
    def area(self):
        return self.width * self.height

    @property
    def sites(self):
        return round(self.width / TRACK_PITCH, 6)

    @property
    def activ_share(self):
        return self.activ / self.area

    @property
    def area_per_gate(self):
        return self.area / self.gates if self.gates else None


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def blocked_tracks(metal2, frame, dbu):
    """Vertical Metal2 tracks at x = 0.48k on which a wire of the least width would come within Mn.b of metal2."""
    if metal2.is_empty():
        return 0
    pitch, half, space = (int(round(value / dbu)) for value in (TRACK_PITCH, WIRE_WIDTH / 2, WIRE_SPACE))
    count = 0
    for k in range(frame.left // pitch, frame.right // pitch + 1):
        x = k * pitch
        wire = db.Region(db.Box(x - half, frame.bottom, x + half, frame.top))
        if not (wire & metal2).is_empty() or not wire.separation_check(metal2, space).is_empty():
            count += 1
    return count


def measure(gds, name):
    """Width, height, gates, Activ area and Metal2 tracks blocked of one cell, from its prBoundary."""
    path = Path(gds)
    if not path.is_file():
        raise DensityError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise DensityError(f"{path}: no cell {name}")
    dbu = layout.dbu
    boundary = region(layout, cell, "prBoundary").merged()
    if boundary.count() != 1:
        raise DensityError(f"{path}: {name} needs exactly one prBoundary shape, has {boundary.count()}")
    frame = boundary.bbox()
    activ = (region(layout, cell, "Activ") & boundary).merged()
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()
    return Figures(name, frame.width() * dbu, frame.height() * dbu, gates.count(), activ.area() * dbu * dbu,
                   blocked_tracks(region(layout, cell, "Metal2").merged(), frame, dbu))


def kit_figures(pdk_root=None):
    gds = kit.root(pdk_root=pdk_root) / KIT_GDS
    return [measure(gds, name) for name in KIT_CELLS]


def own_figures(folder, names):
    return [measure(Path(folder) / f"{name}.gds", name) for name in names]


def table(rows):
    lines = [f"{'cell':<16} {'sites':>5} {'width':>6} {'height':>6} {'area':>7} {'gates':>5} {'um2/gate':>8} "
             f"{'Activ':>6} {'Metal2':>6}"]
    for row in rows:
        per_gate = f"{row.area_per_gate:8.2f}" if row.gates else f"{'-':>8}"
        lines.append(f"{row.name:<16} {row.sites:5g} {row.width:6.2f} {row.height:6.2f} {row.area:7.2f} "
                     f"{row.gates:5d} {per_gate} {100 * row.activ_share:5.1f}% {row.metal2_tracks:6d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.density",
                                     description="cell area, Activ share and Metal2 tracks blocked, from GDS")
    parser.add_argument("--gds", default="build/gds", help="folder of the project's CELL.gds files")
    parser.add_argument("--no-kit", action="store_true", help="leave out the kit's cells")
    parser.add_argument("names", nargs="*", help="the project's cells (default: every built cell)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = own_figures(args.gds, args.names or cells.names())
        if not args.no_kit:
            rows += kit_figures()
    except (DensityError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
