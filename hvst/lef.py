import sys
from pathlib import Path

import klayout.db as db

from hvst import cells, kit, schematic, template

PLACES = 3
AREA_PLACES = 4


class LefError(Exception):
    pass


def size(width, height):
    return f"SIZE {schematic.decimal(width, PLACES)} BY {schematic.decimal(height, PLACES)} ;"


def rect(values):
    return "RECT " + " ".join(schematic.decimal(v, PLACES) for v in values) + " ;"


def rects(region, dbu):
    out = []
    for polygon in region.merged().decompose_trapezoids_to_region(1).each():
        box = polygon.bbox()
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out, key=lambda r: (r[1], r[0]))


def region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def labels(cell, layout, name):
    found = []
    for shape in cell.shapes(layout.layer(*kit.LAYERS[name])).each():
        if shape.is_text():
            found.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return found


def antennas(cell, layout):
    """Gate area (GatPoly over Activ) and diffusion area (Activ outside GatPoly) of each labelled net, in um2."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)

    activ, poly, contact, metal1, via1, metal2 = (layer(n) for n in ("Activ", "GatPoly", "Cont", "Metal1", "Via1",
                                                                     "Metal2"))
    labels = {n: extractor.make_text_layer(layout.layer(*kit.LAYERS[f"{n}.text"]), f"{n}.text")
              for n in ("Metal1", "Metal2")}
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    for conductor in (poly, diffusion, contact, metal1, via1, metal2):
        extractor.connect(conductor)
    for lower, upper in ((poly, contact), (diffusion, contact), (contact, metal1), (metal1, via1), (via1, metal2),
                         (metal1, labels["Metal1"]), (metal2, labels["Metal2"])):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LefError(f"{cell.name}: no circuit after extraction")
    square = layout.dbu ** 2
    found = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        gates = extractor.shapes_of_net(net, poly, True) & activ
        drains = extractor.shapes_of_net(net, diffusion, True)
        found[net.name] = (gates.merged().area() * square, drains.merged().area() * square)
    return found


def macro(gds, circuit, entry):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(circuit.name)
    if cell is None:
        raise LefError(f"{gds}: no cell {circuit.name}")
    dbu = layout.dbu
    boundary = region(cell, layout, "prBoundary")
    if boundary.count() != 1:
        raise LefError(f"{gds}: {circuit.name} needs exactly one prBoundary shape")
    frame = boundary.bbox()
    width, height = frame.width() * dbu, frame.height() * dbu

    pins = {}
    for layer in ("Metal1", "Metal2"):
        shapes = region(cell, layout, f"{layer}.pin")
        for text, point in labels(cell, layout, f"{layer}.text"):
            hit = [p for p in shapes.each() if p.inside(point) or p.bbox().contains(point)]
            if not hit:
                raise LefError(f"{gds}: label {text} on {layer} sits on no pin shape")
            pins.setdefault(text, []).extend((layer, p.bbox()) for p in hit)
    missing = [p for p in circuit.ports if p not in pins]
    extra = [p for p in pins if p not in circuit.ports]
    if missing or extra:
        raise LefError(f"{gds}: pins {sorted(pins)} differ from the schematic's ports {circuit.ports}")

    areas = antennas(cell, layout)

    lines = [f"MACRO {circuit.name}", f"  CLASS {entry.lef_class} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {circuit.name} 0 0 ;", f"  {size(width, height)}", "  SYMMETRY X Y ;", "  SITE hvst_site ;"]
    for port in circuit.ports:
        if port in cells.SUPPLIES:
            direction, use = "INOUT", cells.SUPPLIES[port]
        else:
            direction, use = ("OUTPUT" if port in cells.OUTPUTS else "INPUT"), "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if direction != "INOUT":
            if port not in areas:
                raise LefError(f"{gds}: pin {port} of {circuit.name} has no net in the extraction")
            gate, drain = areas[port]
            if direction == "INPUT":
                if gate <= 0:
                    raise LefError(f"{gds}: input {port} of {circuit.name} reaches no gate")
                lines.append(f"    ANTENNAGATEAREA {schematic.decimal(gate, AREA_PLACES)} ;")
            else:
                if drain <= 0:
                    raise LefError(f"{gds}: output {port} of {circuit.name} reaches no diffusion")
                lines.append(f"    ANTENNADIFFAREA {schematic.decimal(drain, AREA_PLACES)} ;")
        if port in cells.SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, box in sorted(pins[port], key=lambda item: (item[0], item[1].left, item[1].bottom)):
            lines.append(f"      LAYER {layer} ;")
            lines.append("        " + rect(v * dbu for v in (box.left, box.bottom, box.right, box.top)))
        lines += ["    END", f"  END {port}"]

    obstruction = []
    for layer in ("Metal1", "Metal2"):
        pinned = db.Region()
        for port in pins.values():
            for pin_layer, box in port:
                if pin_layer == layer:
                    pinned.insert(box)
        rest = region(cell, layout, layer) - pinned
        if not rest.is_empty():
            obstruction.append(f"    LAYER {layer} ;")
            for r in rects(rest, dbu):
                obstruction.append("      " + rect(r))
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {circuit.name}")
    return lines


def library(names, gds_dir, schematic_dir, rules_template):
    t = rules_template
    lines = ["# generated by python -m hvst.lef from the GDS of each cell; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "SITE hvst_site", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  {size(t.site, t.height)}", "END hvst_site", ""]
    for name in names:
        entry = cells.find(name)
        if entry is None:
            raise LefError(f"{name} is not in the cell table of hvst/cells.py")
        circuit = schematic.read(Path(schematic_dir) / f"{name}.spice", name)
        lines += macro(Path(gds_dir) / f"{name}.gds", circuit, entry) + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m hvst.lef OUT.lef CELL ...", file=sys.stderr)
        return 2
    out, names = Path(argv[0]), argv[1:]
    try:
        text = library(names, "build/gds", "cells", template.load())
    except (LefError, schematic.SchematicError, kit.KitError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
