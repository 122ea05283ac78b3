import argparse
import math
import sys

from hvst import kit

# values fixed by the plan's row template, not by the rule table
SITE_WIDTH = 0.48
ROW_TRACKS = 16
MAX_TRACKS = 16
M1_PITCH = 0.42
M2_PITCH = 0.48
RAIL_WIDTH = 0.44
NMOS_ZONE = 1.0
PMOS_ZONE = 2.0
ROUND = 0.01


class TemplateError(Exception):
    pass


def up(value):
    return round(math.ceil(round(value / ROUND, 6)) * ROUND, 6)


def down(value):
    return round(math.floor(round(value / ROUND, 6)) * ROUND, 6)


class Template:
    """Every coordinate of the row template, derived once from the rule table."""

    def __init__(self, rules, tracks=ROW_TRACKS):
        self.rules = rules
        self.steps = []
        self.row_tracks = tracks

        self.site = self.fixed("site width", SITE_WIDTH, "one Metal2 pitch")
        self.height = self.derive("row height", tracks * M1_PITCH, f"{tracks} Metal1 tracks of {M1_PITCH}")
        self.rail = self.fixed("rail width", RAIL_WIDTH, "the kit's rail width")
        self.m1_pitch = M1_PITCH
        self.m2_pitch = M2_PITCH
        self.grid = rules["grid"]

        self.tgo_overhang = self.derive("ThickGateOx overhang", rules["TGO.e"] / 2, "TGO.e / 2", ["TGO.e"])

        self.tie_half = self.derive("tie Activ half height", rules["Cnt.a"] / 2 + rules["Cnt.c"],
                                    "Cnt.a / 2 + Cnt.c", ["Cnt.a", "Cnt.c"])
        self.tie_psd_half = self.derive("tie pSD half height", self.tie_half + rules["pSD.c1"],
                                        "tie half height + pSD.c1", ["pSD.c1"])
        self.tie_inset = self.derive("tie Activ inset from the tap's sides", rules["Act.b"] / 2,
                                     "Act.b / 2, so abutted taps keep Act.b", ["Act.b"])

        self.n_zone = self.fixed("nMOS zone width", NMOS_ZONE, "the widest nMOS of the sized cells")
        self.p_zone = self.fixed("pMOS zone width", PMOS_ZONE, "the widest pMOS of the sized cells")
        self.n_bottom = self.derive("nMOS Activ bottom", self.tie_psd_half + rules["pSD.j1"],
                                    "tie pSD top + pSD.j1", ["pSD.j1"])
        self.n_top_max = self.derive("nMOS Activ top, at most", self.n_bottom + self.n_zone,
                                     "nMOS Activ bottom + nMOS zone width")
        self.psd_top = self.derive(
            "pSD band top",
            min(self.height - self.tie_half - rules["pSD.d1"], self.height - rules["Cnt.a"] / 2 - rules["Cnt.g1"]),
            "least of (ntap1 bottom - pSD.d1) and (ntap1 contact bottom - Cnt.g1)", ["pSD.d1", "Cnt.g1"],
            rounding=down)
        self.p_top = self.derive("pMOS Activ top", self.psd_top - rules["pSD.i1"], "pSD band top - pSD.i1",
                                 ["pSD.i1"], rounding=down)
        self.p_bottom_min = self.derive("pMOS Activ bottom, at least", self.p_top - self.p_zone,
                                        "pMOS Activ top - pMOS zone width")
        self.psd_bottom = self.derive("pSD band bottom", self.p_bottom_min - rules["pSD.i1"],
                                      "pMOS Activ bottom - pSD.i1", ["pSD.i1"], rounding=down)
        self.nwell_bottom = self.derive("NWell bottom", self.p_bottom_min - rules["NW.c1"],
                                        "pMOS Activ bottom - NW.c1", ["NW.c1"], rounding=down)
        self.nwell_top = self.derive("NWell top", self.height + self.tie_half + rules["NW.e1"],
                                     "row height + tie half height + NW.e1", ["NW.e1"])

        self.edge_pgate = self.derive("pMOS gate from the cell's side", rules["pSD.i1"],
                                      "pSD.i1, as the pSD band ends at the side", ["pSD.i1"])
        self.edge_pactiv = self.derive("pMOS Activ from the cell's side", rules["pSD.c"],
                                       "pSD.c, as the pSD band ends at the side", ["pSD.c"])
        self.edge_nactiv = self.derive("nMOS Activ from the cell's side", rules["Act.b"] / 2, "Act.b / 2", ["Act.b"])
        self.edge_poly = self.derive("GatPoly from the cell's side", rules["Gat.b"] / 2, "Gat.b / 2", ["Gat.b"])
        self.edge_metal1 = self.derive("Metal1 from the cell's side", rules["M1.b"] / 2, "M1.b / 2", ["M1.b"])
        self.nwell_side = self.derive(
            "NWell side overhang",
            max(rules["NW.c1"] - self.edge_pactiv, rules["NW.e1"] - self.tie_inset),
            "greater of (NW.c1 - pMOS Activ from the side) and (NW.e1 - tie inset)", ["NW.c1", "NW.e1"])

        self.contact = rules["Cnt.a"]
        self.contact_space = rules["Cnt.b"]
        self.contact_activ = rules["Cnt.c"]
        self.contact_poly = rules["Cnt.d"]
        self.contact_gate = rules["Cnt.f"]
        self.polycontact_activ = rules["Cnt.e"]
        self.contact_metal1_end = rules["M1.c1"]
        self.gate_space = max(rules["Gat.b"], rules["Gat.b1"])
        self.gate_endcap = rules["Gat.c"]
        self.poly_activ = rules["Gat.d"]
        self.activ_space = rules["Act.b"]
        self.activ_end = rules["Act.c"]
        self.min_nmos_length = rules["Gat.a3"]
        self.min_pmos_length = rules["Gat.a4"]
        self.metal1_space = rules["M1.b"]
        self.metal1_width = rules["M1.a"]
        self.metal1_area = rules["M1.d"]
        self.metal2_space = rules["Mn.b"]
        self.via = rules["V1.a"]
        self.via_metal1 = rules["V1.c"]
        self.via_metal1_end = rules["V1.c1"]
        self.via_metal2 = rules["Mn.c"]
        self.via_metal2_end = rules["V1.c1"]

        self.contacted = self.derive("contacted diffusion between gates", 2 * rules["Cnt.f"] + rules["Cnt.a"],
                                     "2 Cnt.f + Cnt.a", ["Cnt.f", "Cnt.a"])
        self.contact_narrow_gate = self.derive("contact to a narrower neighbour's gate",
                                               max(rules["Cnt.f"], rules["Cnt.c"] + rules["Gat.d"]),
                                               "Cnt.c + Gat.d, at least Cnt.f", ["Gat.d"])
        self.contacted_end = self.derive("contacted Activ past a gate",
                                         rules["Cnt.f"] + rules["Cnt.a"] + rules["Cnt.c"], "Cnt.f + Cnt.a + Cnt.c",
                                         ["Cnt.c"])
        self.trunk_width = self.derive("Metal1 trunk width", rules["V1.a"] + 2 * rules["V1.c"], "V1.a + 2 V1.c",
                                       ["V1.a", "V1.c"])
        self.pin_width = self.derive("Metal2 pin width", max(rules["V1.a"] + 2 * rules["Mn.c"], rules["Mn.a"]),
                                     "V1.a + 2 Mn.c, at least Mn.a", ["Mn.c", "Mn.a"])

        self.n_strap_top = self.derive("nMOS strap top, full zone", self.strap(self.n_bottom, self.n_top_max)[1],
                                       "top contact of a full nMOS column + M1.c1", ["M1.c1"])
        self.p_strap_bottom = self.derive("pMOS strap bottom, full zone",
                                          self.strap(self.p_bottom_min, self.p_top)[0],
                                          "bottom contact of a full pMOS column - M1.c1", ["M1.c1"], rounding=down)
        low = max(self.n_strap_top + rules["M1.b"] + self.trunk_width / 2,
                  self.n_top_max + rules["Cnt.e"] + rules["Cnt.a"] / 2)
        high = min(self.p_strap_bottom - rules["M1.b"] - self.trunk_width / 2,
                   self.p_bottom_min - rules["Cnt.e"] - rules["Cnt.a"] / 2)
        self.channel = [k for k in range(tracks + 1) if low - 1e-9 <= k * M1_PITCH <= high + 1e-9]
        self.steps.append(("channel, Metal1 tracks", f"{self.channel[0]} to {self.channel[-1]}" if self.channel
                           else "none", "tracks clear of full-zone straps by M1.b and of full-zone Activ by "
                           "Cnt.e for a poly contact", ["M1.b", "Cnt.e"]))
        self.n_inner = self.nearest_track((self.n_bottom + self.n_top_max) / 2)
        self.p_inner = self.nearest_track((self.p_bottom_min + self.p_top) / 2)
        self.steps.append(("inner tracks of the zones", f"{self.n_inner} and {self.p_inner}",
                           "tracks nearest the middle of the nMOS and pMOS zones", []))
        self.check()

    def strap(self, y1, y2):
        """Bottom and top of the Metal1 strap over the contact column of an Activ from y1 to y2."""
        y0, count = self.contact_column(y1, y2)
        span = (count - 1) * (self.contact + self.contact_space) + self.contact
        return round(y0 - self.contact_metal1_end, 6), round(y0 + span + self.contact_metal1_end, 6)

    def contact_column(self, y1, y2):
        """Lowest contact and contact count of a column over an Activ from y1 to y2."""
        pitch = self.contact + self.contact_space
        count = int(math.floor(round((y2 - y1 - 2 * self.contact_activ - self.contact) / pitch, 6))) + 1
        span = (count - 1) * pitch + self.contact
        return round(round((y1 + y2 - span) / 2 / self.grid) * self.grid, 6), count

    def nearest_track(self, y):
        return int(round(y / self.m1_pitch))

    def fixed(self, name, value, reason):
        self.steps.append((name, value, reason, []))
        return value

    def derive(self, name, value, expression, rules=(), rounding=up):
        value = rounding(value)
        self.steps.append((name, value, expression, list(rules)))
        return value

    def check(self):
        rules = self.rules
        slack = 1e-9
        need = [
            (f"row of at most {MAX_TRACKS} tracks", self.row_tracks <= MAX_TRACKS),
            ("pMOS zone above the nMOS zone", self.p_bottom_min - self.n_top_max >= rules["Act.b"] - slack),
            ("nMOS zone keeps NW.d1 from the NWell", self.nwell_bottom - self.n_top_max >= rules["NW.d1"] - slack),
            ("nMOS gate keeps pSD.j1 from the pSD band",
             self.psd_bottom - self.n_top_max >= rules["pSD.j1"] - slack),
            ("nMOS GatPoly end keeps Gat.d from the tie",
             self.n_bottom - rules["Gat.c"] - self.tie_half >= rules["Gat.d"] - slack),
            ("nMOS Activ keeps Act.b from the tie", self.n_bottom - self.tie_half >= rules["Act.b"] - slack),
            ("pMOS GatPoly end keeps Gat.d from the tie",
             self.height - self.tie_half - (self.p_top + rules["Gat.c"]) >= rules["Gat.d"] - slack),
            ("flipped rows keep pSD.b between pSD bands", 2 * (self.height - self.psd_top) >= rules["pSD.b"] - slack),
            ("tie contacts on a site pitch keep Cnt.b", self.site - rules["Cnt.a"] >= rules["Cnt.b"] - slack),
            ("a tie contact on a site line fits the inset tie",
             self.site - rules["Cnt.a"] / 2 - rules["Cnt.c"] >= self.tie_inset - slack),
            ("pSD.c1 holds at the tap's sides", self.tie_inset >= rules["pSD.c1"] - slack),
            ("NWell side overhang keeps NW.c1 from the pMOS Activ",
             self.nwell_side + self.edge_pactiv >= rules["NW.c1"] - slack),
            ("NWell side overhang keeps NW.e1 around the ntap1",
             self.nwell_side + self.tie_inset >= rules["NW.e1"] - slack),
            ("rails keep M1.b from a drain strap",
             self.n_bottom + rules["Cnt.c"] - rules["M1.c1"] - self.rail / 2 >= rules["M1.b"] - slack),
            ("pins on adjacent tracks keep Mn.b", self.m2_pitch - self.pin_width >= rules["Mn.b"] - slack),
            ("trunks on adjacent tracks keep M1.b", self.m1_pitch - self.trunk_width >= rules["M1.b"] - slack),
            ("ThickGateOx covers the ties by TGO.a", self.tgo_overhang - self.tie_half >= rules["TGO.a"] - slack),
            ("the channel holds a Metal1 track", bool(self.channel)),
        ]
        failed = [name for name, ok in need if not ok]
        if failed:
            raise TemplateError(f"{self.rules.source}: the row template breaks: {'; '.join(failed)}")

    def tracks(self, sites):
        return [round(k * self.m2_pitch, 6) for k in range(1, sites)]

    def track_y(self, index):
        return round(index * self.m1_pitch, 6)

    def report(self):
        lines = [f"row template from {self.rules.source}", ""]
        width = max(len(name) for name, *_ in self.steps)
        for name, value, expression, rules in self.steps:
            shown = f"{value:7.3f} um" if isinstance(value, float) else f"{value:>10}"
            lines.append(f"{name:<{width}}  {shown}  {expression}")
        lines.append("")
        lines.append(f"rounding: derived values are rounded to {ROUND} um, away from the rule")
        return "\n".join(lines)


def load(rules_path=None, tracks=ROW_TRACKS):
    return Template(kit.read_rules(rules_path), tracks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.template", description="print the row template")
    parser.add_argument("rules", nargs="?", help="rule table (default: the kit's)")
    parser.add_argument("--tracks", type=int, default=ROW_TRACKS, help="row height in Metal1 tracks")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        print(load(args.rules, args.tracks).report())
    except (kit.KitError, TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
