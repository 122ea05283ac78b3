import importlib.util
import math
import sys
from pathlib import Path

import klayout.db as db

from hvst import kit, schematic, template

POWER = {"n": "VSS", "p": "VDD"}
PIN_LENGTH = 0.84


class LayoutError(Exception):
    pass


class Slot:
    def __init__(self, index, kind):
        self.index = index
        self.kind = kind
        self.items = {}
        self.width = 0.0
        self.x = 0.0

    @property
    def centre(self):
        return round(self.x + self.width / 2, 6)


class Cell:
    """One cell, drawn on the row template from its recipe and schematic."""

    def __init__(self, name, circuit, rules_template):
        self.name = name
        self.circuit = circuit
        self.t = rules_template
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.slots = []
        self.trunks = []
        self.pins = []
        self.risers = []
        self.forced = {}
        self.sites = 0
        self.nets = {"Metal1": {}, "Metal2": {}, "GatPoly": {}}

    # recipe interface

    def rows(self, n=(), p=()):
        n, p = list(n), list(p)
        length = max(len(n), len(p))
        n += [None] * (length - len(n))
        p += [None] * (length - len(p))
        for index, (nitem, pitem) in enumerate(zip(n, p)):
            kinds = {self.kind_of(item) for item in (nitem, pitem) if item is not None}
            if len(kinds) != 1:
                raise LayoutError(f"{self.name}: slot {index} mixes {nitem} and {pitem}")
            slot = Slot(index, kinds.pop())
            for row, item in (("n", nitem), ("p", pitem)):
                if item is not None:
                    slot.items[row] = item
            self.slots.append(slot)
        self.check_rows()

    def trunk(self, net, track, columns=None):
        self.trunks.append((net, track, columns))

    def pin(self, net, track, m1_track):
        self.pins.append((net, track, m1_track))

    def gate(self, slot, net):
        self.forced[slot] = net

    def riser(self, net, track, m1_tracks):
        self.risers.append((net, track, tuple(m1_tracks)))

    def width(self, sites):
        self.sites = sites

    # slots and devices

    def kind_of(self, item):
        if item == "|":
            return "break"
        if item in self.circuit.devices:
            return "gate"
        return "diffusion"

    def device(self, slot, row):
        name = slot.items.get(row)
        return self.circuit.devices[name] if name else None

    def check_rows(self):
        want = {"n": "nmos", "p": "pmos"}
        for slot in self.slots:
            if slot.kind != "gate":
                continue
            for row in slot.items:
                dev = self.device(slot, row)
                if dev.kind != want[row]:
                    raise LayoutError(f"{self.name}: {dev.name} is {dev.kind}, placed in the {row} row")
                left = self.slots[slot.index - 1].items.get(row) if slot.index > 0 else None
                right = self.slots[slot.index + 1].items.get(row) if slot.index + 1 < len(self.slots) else None
                if {left, right} != {dev.drain, dev.source}:
                    raise LayoutError(f"{self.name}: {dev.name} joins {dev.drain} and {dev.source}, "
                                      f"placed between {left} and {right}")
        others = [d.name for d in self.circuit.devices.values() if d.kind not in ("nmos", "pmos")]
        if others:
            raise LayoutError(f"{self.name}: the generator draws only MOS devices here, not {', '.join(others)}")
        placed = [s.items[r] for s in self.slots if s.kind == "gate" for r in s.items]
        for dev in self.circuit.mos():
            if placed.count(dev.name) != 1:
                raise LayoutError(f"{self.name}: {dev.name} is placed {placed.count(dev.name)} times")

    def contacted(self, net):
        uses = sum(1 for s in self.slots if s.kind == "diffusion" for r in s.items if s.items[r] == net)
        return uses > 1 or net in self.circuit.ports or any(t[0] == net for t in self.trunks)

    def place(self):
        t = self.t
        for slot in self.slots:
            if slot.kind == "gate":
                slot.width = max(self.device(slot, r).l for r in slot.items)
            elif slot.kind == "break":
                slot.width = t.activ_space
            else:
                slot.width = max(self.diffusion_width(slot, row) for row in slot.items)
        x = 0.0
        for slot in self.slots:
            slot.x = round(x, 6)
            x += slot.width
        extent = x
        margin_left, margin_right = self.margins()
        sites = math.ceil(round((extent + margin_left + margin_right) / t.site, 6))
        if self.sites and self.sites < sites:
            raise LayoutError(f"{self.name}: needs {sites} sites, recipe gives {self.sites}")
        self.sites = self.sites or sites
        self.w = round(self.sites * t.site, 6)
        spare = self.w - extent - margin_left - margin_right
        shift = margin_left + snap(spare / 2, t.grid)
        for slot in self.slots:
            slot.x = round(slot.x + shift, 6)

    def margins(self):
        t = self.t
        first, last = self.slots[0], self.slots[-1]
        need = {"n": t.edge_nactiv, "p": t.edge_pactiv}
        left = max(need[r] for r in first.items) if first.kind == "diffusion" else t.edge_nactiv
        right = max(need[r] for r in last.items) if last.kind == "diffusion" else t.edge_nactiv
        for slot in self.slots:
            if slot.kind == "gate" and "p" in slot.items:
                left = max(left, t.edge_pgate - slot.x)
        end = sum(s.width for s in self.slots)
        for slot in self.slots:
            if slot.kind == "gate" and "p" in slot.items:
                right = max(right, t.edge_pgate - (end - slot.x - slot.width))
        return left, right

    # drawing

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(shape)
        if net is not None and layer in self.nets:
            self.nets[layer].setdefault(net, db.Region()).insert(shape.to_itype(self.layout.dbu))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.DText(text, x, y))

    def frame(self):
        t = self.t
        w, h = self.w, t.height
        self.box("prBoundary", 0, 0, w, h)
        self.box("ThickGateOx", -t.tgo_overhang, -t.tgo_overhang, w + t.tgo_overhang, h + t.tgo_overhang)
        self.box("NWell", -t.nwell_side, t.nwell_bottom, w + t.nwell_side, t.nwell_top)
        for net, y in (("VSS", 0.0), ("VDD", h)):
            self.box("Metal1", 0, y - t.rail / 2, w, y + t.rail / 2, net)
            self.box("Metal1.pin", 0, y - t.rail / 2, w, y + t.rail / 2)
            self.label("Metal1.text", net, w / 2, y)

    def activ_span(self, slot, row):
        dev = self.device(slot, row)
        if row == "n":
            return self.t.n_bottom, round(self.t.n_bottom + dev.w, 6)
        return round(self.t.p_top - dev.w, 6), self.t.p_top

    def neighbours(self, slot, row):
        sides = []
        for other in (slot.index - 1, slot.index + 1):
            inside = 0 <= other < len(self.slots)
            gate = inside and self.slots[other].kind == "gate" and row in self.slots[other].items
            sides.append(self.activ_span(self.slots[other], row) if gate else None)
        return sides

    def column_span(self, slot, row):
        spans = [s for s in self.neighbours(slot, row) if s]
        if not spans:
            raise LayoutError(f"{self.name}: diffusion {slot.items[row]} in slot {slot.index} has no gate beside it")
        return min(s[0] for s in spans), max(s[1] for s in spans)

    def side_gaps(self, slot, row):
        t = self.t
        column = self.column_span(slot, row)
        gaps = []
        for span in self.neighbours(slot, row):
            if span is None:
                gaps.append(None)
            else:
                gaps.append(t.contact_gate if span == column else t.contact_narrow_gate)
        return gaps

    def diffusion_width(self, slot, row):
        t = self.t
        left, right = self.side_gaps(slot, row)
        if self.contacted(slot.items[row]):
            return round((left if left is not None else t.contact_activ) + t.contact
                         + (right if right is not None else t.contact_activ), 6)
        return t.gate_space if left is not None and right is not None else t.activ_end

    def draw_devices(self):
        t = self.t
        for slot in self.slots:
            if slot.kind == "gate":
                for row in slot.items:
                    y1, y2 = self.activ_span(slot, row)
                    self.box("Activ", slot.x, y1, slot.x + slot.width, y2)
            elif slot.kind == "diffusion":
                for row, net in slot.items.items():
                    self.draw_diffusion(slot, row, net)
        self.box("pSD", t.psd_inset, t.psd_bottom, self.w - t.psd_inset, t.psd_top)

    def draw_diffusion(self, slot, row, net):
        t = self.t
        left_span, right_span = self.neighbours(slot, row)
        left_gap, right_gap = self.side_gaps(slot, row)
        y1, y2 = self.column_span(slot, row)
        x1, x2 = slot.x, round(slot.x + slot.width, 6)
        if not self.contacted(net):
            middle = round((x1 + x2) / 2, 6)
            if left_span:
                self.box("Activ", x1, left_span[0], middle if right_span else round(x1 + t.activ_end, 6),
                         left_span[1])
            if right_span:
                self.box("Activ", middle if left_span else round(x2 - t.activ_end, 6), right_span[0], x2,
                         right_span[1])
            return
        if left_gap is not None:
            cx = round(x1 + left_gap + t.contact / 2, 6)
        else:
            cx = round(x2 - right_gap - t.contact / 2, 6)
        reach = t.contact / 2 + t.contact_activ
        self.box("Activ", cx - reach, y1, cx + reach, y2)
        if left_span:
            self.box("Activ", x1, left_span[0], cx, left_span[1])
        if right_span:
            self.box("Activ", cx, right_span[0], x2, right_span[1])
        self.draw_contacts(slot, row, net, cx, y1, y2)

    def draw_contacts(self, slot, row, net, cx, y1, y2):
        t = self.t
        slot.contact_x = getattr(slot, "contact_x", {})
        slot.contact_x[row] = cx
        pitch = t.contact + t.contact_space
        count = int(math.floor(round((y2 - y1 - 2 * t.contact_activ - t.contact) / pitch, 6))) + 1
        span = (count - 1) * pitch + t.contact
        y0 = snap((y1 + y2 - span) / 2, t.grid)
        for i in range(count):
            ya = round(y0 + i * pitch, 6)
            self.box("Cont", cx - t.contact / 2, ya, cx + t.contact / 2, ya + t.contact)
        strap_bottom = round(y0 - t.contact_metal1_end, 6)
        strap_top = round(y0 + span + t.contact_metal1_end, 6)
        if net == POWER[row]:
            if row == "n":
                strap_bottom = 0.0
            else:
                strap_top = t.height
        slot.strap = getattr(slot, "strap", {})
        slot.strap[row] = (strap_bottom, strap_top)
        self.box("Metal1", cx - t.contact / 2, strap_bottom, cx + t.contact / 2, strap_top, net)

    def gate_net(self, slot, row):
        return self.forced.get(slot.index, self.device(slot, row).gate)

    def terminals(self, net):
        found = []
        for slot in self.slots:
            if slot.kind == "diffusion":
                for row, item in slot.items.items():
                    if item == net and net != POWER.get(row) and self.contacted(net):
                        found.append(("diffusion", slot, row))
            elif slot.kind == "gate":
                rows = [r for r in slot.items if self.gate_net(slot, r) == net]
                if rows:
                    found.append(("gate", slot, tuple(rows)))
        return found

    def draw_trunks(self):
        t = self.t
        self.gate_contacts = {}
        for net, track, columns in self.trunks:
            y = t.track_y(track)
            xs = []
            for kind, slot, rows in self.terminals(net):
                if columns is not None and slot.index not in columns and (slot.index, rows) not in columns:
                    continue
                if kind == "diffusion":
                    cx = slot.contact_x[rows]
                    bottom, top = slot.strap[rows]
                    self.box("Metal1", cx - t.contact / 2, min(bottom, y), cx + t.contact / 2, max(top, y), net)
                    xs += [cx - t.contact / 2, cx + t.contact / 2]
                else:
                    for row in rows:
                        self.gate_contacts.setdefault((slot.index, row), []).append(y)
                    xs += [slot.centre - t.contact / 2 - t.contact_metal1_end,
                           slot.centre + t.contact / 2 + t.contact_metal1_end]
            vias = [(k, m) for n_, k, m in self.pins if n_ == net]
            vias += [(k, m) for n_, k, tracks in self.risers if n_ == net for m in tracks]
            for via_track, m1_track in vias:
                if columns is not None and ("m2", via_track) not in columns:
                    continue
                if m1_track == track:
                    px = via_track * t.m2_pitch
                    xs += [px - t.via / 2 - t.via_metal1_end, px + t.via / 2 + t.via_metal1_end]
            if not xs:
                raise LayoutError(f"{self.name}: trunk of {net} on track {track} reaches nothing")
            half = t.trunk_width / 2
            x1, x2 = min(xs), max(xs)
            short = t.metal1_area / t.trunk_width - (x2 - x1)
            if short > 0:
                x1, x2 = snap(x1 - short / 2 - t.grid, t.grid), snap(x2 + short / 2 + t.grid, t.grid)
            self.box("Metal1", x1, y - half, x2, y + half, net)

    def draw_gates(self):
        t = self.t
        half_pad = t.contact / 2 + t.contact_poly
        for slot in self.slots:
            if slot.kind != "gate":
                continue
            devs = {row: self.device(slot, row) for row in slot.items}
            spans = {}
            for row, dev in devs.items():
                y1, y2 = self.activ_span(slot, row)
                spans[row] = (y1 - t.gate_endcap, y2 + t.gate_endcap)
                contacts = self.gate_contacts.get((slot.index, row), [])
                if contacts:
                    spans[row] = (min([spans[row][0]] + [y - half_pad for y in contacts]),
                                  max([spans[row][1]] + [y + half_pad for y in contacts]))
            nets = {row: self.gate_net(slot, row) for row in devs}
            shared = len(devs) == 2 and nets["n"] == nets["p"]
            for row, dev in devs.items():
                y1, y2 = spans[row]
                self.box("GatPoly", slot.centre - dev.l / 2, y1, slot.centre + dev.l / 2, y2, nets[row])
            if shared:
                neck = min(d.l for d in devs.values())
                self.box("GatPoly", slot.centre - neck / 2, spans["n"][1], slot.centre + neck / 2, spans["p"][0],
                         nets["n"])
            for row, dev in devs.items():
                for y in self.gate_contacts.get((slot.index, row), []):
                    self.box("GatPoly", slot.centre - half_pad, y - half_pad, slot.centre + half_pad, y + half_pad,
                             nets[row])
                    self.box("Cont", slot.centre - t.contact / 2, y - t.contact / 2,
                             slot.centre + t.contact / 2, y + t.contact / 2)
                    if shared:
                        break

    def draw_pins(self):
        t = self.t
        for net, track, m1_track in self.pins:
            if not 1 <= track <= self.sites - 1:
                raise LayoutError(f"{self.name}: pin {net} on Metal2 track {track} is outside the cell")
            if net not in self.circuit.ports:
                raise LayoutError(f"{self.name}: pin {net} is no port of the schematic")
            if not any(n_ == net and t_ == m1_track for n_, t_, _ in self.trunks):
                raise LayoutError(f"{self.name}: pin {net} lands on Metal1 track {m1_track}, "
                                  f"where {net} has no trunk")
            x, y = round(track * t.m2_pitch, 6), t.track_y(m1_track)
            self.box("Via1", x - t.via / 2, y - t.via / 2, x + t.via / 2, y + t.via / 2)
            half = t.pin_width / 2
            length = PIN_LENGTH / 2
            self.box("Metal2", x - half, y - length, x + half, y + length, net)
            self.box("Metal2.pin", x - half, y - length, x + half, y + length)
            self.label("Metal2.text", net, x, y)

    def draw_risers(self):
        t = self.t
        half = t.pin_width / 2
        for net, track, m1_tracks in self.risers:
            if not 1 <= track <= self.sites - 1:
                raise LayoutError(f"{self.name}: riser of {net} on Metal2 track {track} is outside the cell")
            x = round(track * t.m2_pitch, 6)
            ys = [t.track_y(m) for m in m1_tracks]
            for y in ys:
                self.box("Via1", x - t.via / 2, y - t.via / 2, x + t.via / 2, y + t.via / 2)
            end = t.via / 2 + t.via_metal2_end
            self.box("Metal2", x - half, min(ys) - end, x + half, max(ys) + end, net)

    def check_spacing(self):
        dbu = self.layout.dbu
        spaces = {"Metal1": self.t.metal1_space, "Metal2": self.t.metal2_space, "GatPoly": self.t.gate_space}
        for layer, store in self.nets.items():
            limit = int(round(spaces[layer] / dbu))
            nets = sorted(store)
            merged = {net: store[net].merged() for net in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    touching = merged[a].sized(limit // 2) & merged[b].sized(limit - limit // 2)
                    if not touching.is_empty():
                        box = touching.bbox()
                        raise LayoutError(f"{self.name}: {layer} of {a} and {b} come within {limit * dbu} um "
                                          f"near ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")

    def build(self):
        self.place()
        self.frame()
        self.draw_devices()
        self.draw_trunks()
        self.draw_gates()
        self.draw_pins()
        self.draw_risers()
        self.check_spacing()
        return self

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))



class TapCell(Cell):
    def build(self):
        t = self.t
        self.w = round(self.sites * t.site, 6)
        self.frame()
        if self.circuit.devices:
            self.box("pSD", 0, -t.tie_psd_half, self.w, t.tie_psd_half)
            for y in (0.0, t.height):
                self.box("Activ", t.tie_inset, y - t.tie_half, self.w - t.tie_inset, y + t.tie_half)
                for k in range(1, self.sites):
                    x = round(k * t.site, 6)
                    self.box("Cont", x - t.contact / 2, y - t.contact / 2, x + t.contact / 2, y + t.contact / 2)
        return self


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def load_recipe(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate(name, recipe_path, schematic_path, rules_path=None):
    circuit = schematic.read(schematic_path, name)
    recipe = load_recipe(recipe_path)
    rules_template = template.load(rules_path)
    kind = getattr(recipe, "KIND", "logic")
    cell = (TapCell if kind in ("tap", "fill") else Cell)(name, circuit, rules_template)
    if kind in ("tap", "fill"):
        cell.sites = recipe.SITES
    recipe.build(cell)
    return cell.build()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m hvst.layout CELL RECIPE SCHEMATIC OUT.gds", file=sys.stderr)
        return 2
    name, recipe, circuit, out = argv
    try:
        generate(name, recipe, circuit).write(out)
    except (LayoutError, schematic.SchematicError, kit.KitError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
