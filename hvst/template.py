import math
import sys

from hvst import kit

# values fixed by the plan's row template, not by the rule table
SITE_WIDTH = 0.48
ROW_TRACKS = 18
M1_PITCH = 0.42
M2_PITCH = 0.48
RAIL_WIDTH = 0.44
NWELL_BOTTOM = 4.00
ROUND = 0.01


class TemplateError(Exception):
    pass


def up(value):
    return round(math.ceil(round(value / ROUND, 6)) * ROUND, 6)


def down(value):
    return round(math.floor(round(value / ROUND, 6)) * ROUND, 6)


class Template:
    """Every coordinate of the row template, derived once from the rule table."""

    def __init__(self, rules):
        self.rules = rules
        self.steps = []

        self.site = self.fixed("site width", SITE_WIDTH, "one Metal2 pitch")
        self.height = self.derive("row height", ROW_TRACKS * M1_PITCH, "18 Metal1 tracks of 0.42")
        self.rail = self.fixed("rail width", RAIL_WIDTH, "the kit's rail width")
        self.m1_pitch = M1_PITCH
        self.m2_pitch = M2_PITCH
        self.grid = rules["grid"]

        self.tgo_overhang = self.derive("ThickGateOx overhang", rules["TGO.e"] / 2, "TGO.e / 2", ["TGO.e"])

        self.tie_half = self.derive("tie Activ half height", rules["Cnt.a"] / 2 + rules["Cnt.c"],
                                    "Cnt.a / 2 + Cnt.c", ["Cnt.a", "Cnt.c"])
        self.tie_psd_half = self.derive("tie pSD half height", self.tie_half + rules["pSD.c1"],
                                        "tie half height + pSD.c1", ["pSD.c1"])
        self.nwell_top = self.derive("NWell top", self.height + self.tie_half + rules["NW.e1"],
                                     "row height + tie half height + NW.e1", ["NW.e1"])
        self.tie_inset = self.derive("tie Activ inset from the tap's sides", rules["Act.b"] / 2,
                                     "Act.b / 2, so abutted taps keep Act.b", ["Act.b"])
        self.nwell_side = self.derive("NWell side overhang", rules["NW.e1"] - self.tie_inset,
                                      "NW.e1 - tie inset, for the ntap1 at a row's end", ["NW.e1"])
        self.nwell_bottom = self.fixed("NWell bottom", NWELL_BOTTOM, "fixed by the plan")

        self.n_bottom = self.derive("nMOS Activ bottom", self.tie_psd_half + rules["pSD.j1"],
                                    "tie pSD top + pSD.j1", ["pSD.j1"])
        self.n_top_max = self.derive("nMOS Activ top, at most", self.nwell_bottom - rules["NW.d1"],
                                     "NWell bottom - NW.d1", ["NW.d1"], rounding=down)
        self.p_bottom_min = self.derive("pMOS Activ bottom, at least", self.nwell_bottom + rules["NW.c1"],
                                        "NWell bottom + NW.c1", ["NW.c1"])
        self.psd_bottom = self.derive("cell pSD bottom", self.p_bottom_min - rules["pSD.i1"],
                                      "pMOS Activ bottom - pSD.i1", ["pSD.i1"], rounding=down)
        self.psd_top = self.derive(
            "cell pSD top",
            min(self.height - self.tie_half - rules["pSD.d1"], self.height - rules["Cnt.a"] / 2 - rules["Cnt.g1"]),
            "least of (ntap1 bottom - pSD.d1) and (ntap1 contact bottom - Cnt.g1)", ["pSD.d1", "Cnt.g1"],
            rounding=down)
        self.p_top = self.derive("pMOS Activ top", self.psd_top - rules["pSD.i1"], "cell pSD top - pSD.i1",
                                 ["pSD.i1"], rounding=down)
        self.psd_inset = self.derive("cell pSD inset from the cell's sides", rules["pSD.b"] / 2,
                                     "pSD.b / 2, so neighbours' pSD keeps pSD.b", ["pSD.b"])

        self.edge_pgate = self.derive("pMOS gate from the cell's side", self.psd_inset + rules["pSD.i1"],
                                      "pSD inset + pSD.i1", ["pSD.i1"])
        self.edge_pactiv = self.derive("pMOS Activ from the cell's side", self.psd_inset + rules["pSD.c"],
                                       "pSD inset + pSD.c", ["pSD.c"])
        self.edge_nactiv = self.derive("nMOS Activ from the cell's side", rules["Act.b"] / 2, "Act.b / 2", ["Act.b"])
        self.edge_poly = self.derive("GatPoly from the cell's side", rules["Gat.b"] / 2, "Gat.b / 2", ["Gat.b"])
        self.edge_metal1 = self.derive("Metal1 from the cell's side", rules["M1.b"] / 2, "M1.b / 2", ["M1.b"])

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
        self.check()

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
            ("nMOS zone holds a device", self.n_top_max - self.n_bottom >= rules["Act.a"] - slack),
            ("pMOS zone holds a device", self.p_top - self.p_bottom_min >= rules["Act.a"] - slack),
            ("nMOS gate keeps pSD.j1 from the cell pSD",
             self.psd_bottom - self.n_top_max >= rules["pSD.j1"] - slack),
            ("nMOS GatPoly end keeps Gat.d from the tie",
             self.n_bottom - rules["Gat.c"] - self.tie_half >= rules["Gat.d"] - slack),
            ("nMOS Activ keeps Act.b from the tie", self.n_bottom - self.tie_half >= rules["Act.b"] - slack),
            ("pMOS GatPoly end keeps Gat.d from the tie",
             self.height - self.tie_half - (self.p_top + rules["Gat.c"]) >= rules["Gat.d"] - slack),
            ("flipped rows keep pSD.b between cell pSD", 2 * (self.height - self.psd_top) >= rules["pSD.b"] - slack),
            ("tie contacts on a site pitch keep Cnt.b", self.site - rules["Cnt.a"] >= rules["Cnt.b"] - slack),
            ("a tie contact on a site line fits the inset tie",
             self.site - rules["Cnt.a"] / 2 - rules["Cnt.c"] >= self.tie_inset - slack),
            ("pSD.c1 holds at the tap's sides", self.tie_inset >= rules["pSD.c1"] - slack),
            ("NWell reaches past the cell's sides", self.nwell_side >= -slack),
            ("rails keep M1.b from a drain strap",
             self.n_bottom + rules["Cnt.c"] - rules["M1.c1"] - self.rail / 2 >= rules["M1.b"] - slack),
            ("pins on adjacent tracks keep Mn.b", self.m2_pitch - self.pin_width >= rules["Mn.b"] - slack),
            ("trunks on adjacent tracks keep M1.b", self.m1_pitch - self.trunk_width >= rules["M1.b"] - slack),
            ("ThickGateOx covers the ties by TGO.a", self.tgo_overhang - self.tie_half >= rules["TGO.a"] - slack),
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
            lines.append(f"{name:<{width}}  {value:7.3f} um  {expression}")
        lines.append("")
        lines.append(f"rounding: derived values are rounded to {ROUND} um, away from the rule")
        return "\n".join(lines)


def load(rules_path=None):
    return Template(kit.read_rules(rules_path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        print(load(argv[0] if argv else None).report())
    except (kit.KitError, TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
