import json
import os
import re
from pathlib import Path

KITS = ("ihp-sg13g2",)

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# gds layer and datatype of each drawn layer the generator uses
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "ntap": "ntap1", "ptap": "ptap1"}


class KitError(Exception):
    pass


def root(kit="ihp-sg13g2", pdk_root=None):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this library is drawn for {', '.join(KITS)} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def spiceinit(kit="ihp-sg13g2", pdk_root=None):
    return root(kit, pdk_root) / "libs.tech/ngspice/.spiceinit"


class Rules:
    """Rule values of the kit's table, by the names the layout rules use (NW.c1, pSD.i1)."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise KitError(f"{self.source}: rule {name} (key '{key}') is missing")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{self.source}: rule {name} (key '{key}') is not a number: {value!r}")
        return float(value)


def read_text(path, error, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise error(f"{path}: cannot read {what} ({problem.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: garbled {what} (not UTF-8 text)") from None


def read_rules(path=None, kit="ihp-sg13g2", pdk_root=None):
    path = Path(path) if path else root(kit, pdk_root) / RULE_TABLE
    text = read_text(path, KitError, "rule table")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: garbled rule table ({error.msg} at line {error.lineno})") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise KitError(f"{path}: no 'drc_rules' table")
    return Rules(table["drc_rules"], str(path))


def oxide_capacitance(pdk_root=None):
    """Gate oxide capacitance of the hv nMOS in F/um², from toxo of the kit's model parameters."""
    path = root(pdk_root=pdk_root) / "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
    text = read_text(path, KitError, "model parameters")
    found = set(re.findall(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'", text))
    if len(found) != 1:
        raise KitError(f"{path}: expected one toxo of sg13_hv_nmos, found {len(found)}")
    return 3.9 * 8.854e-12 / float(found.pop()) * 1e-12
