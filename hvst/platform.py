import argparse
import sys
from dataclasses import dataclass

from hvst import kit

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class PlatformError(Exception):
    pass


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    pitch: float
    offset: float


def tech_lef(pdk_root=None):
    return kit.root(pdk_root=pdk_root) / TECH_LEF


def routing_layers(path):
    """The routing layers of a technology LEF, with their direction, pitch and offset in um."""
    text = kit.read_text(path, PlatformError, "technology LEF")
    layers = {}
    name = None
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        # a layer is defined by a LAYER statement without a semicolon; a
        # via's "LAYER Metal1 ;" only names one
        if words[0] == "LAYER" and name is None and len(words) == 2 and ";" not in line:
            name, fields = words[1], {}
        elif words[0] == "END" and name is not None and words[1:] == [name]:
            if fields.get("TYPE") == "ROUTING":
                layers[name] = layer(path, name, fields)
            name = None
        elif name is not None and words[0] in ("TYPE", "DIRECTION", "PITCH", "OFFSET"):
            if len(words) != 2:
                raise PlatformError(f"{path}:{number}: layer {name}: cannot read '{line.strip()}'")
            fields[words[0]] = words[1]
    if name is not None:
        raise PlatformError(f"{path}: layer {name} has no END")
    return layers


def layer(path, name, fields):
    for key in ("DIRECTION", "PITCH"):
        if key not in fields:
            raise PlatformError(f"{path}: routing layer {name} has no {key}")
    try:
        pitch = float(fields["PITCH"])
        offset = float(fields.get("OFFSET", "0"))
    except ValueError:
        raise PlatformError(f"{path}: routing layer {name}: PITCH or OFFSET is not a number") from None
    return RoutingLayer(name, fields["DIRECTION"], pitch, offset)


def tap_distance(rules):
    """The tap pitch of a row: the nearer of the latch-up distances to an nwell and a substrate tie."""
    return min(rules["LU.a"], rules["LU.b"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.platform", description="Values the ORFS platform reads.")
    parser.add_argument("value", choices=["tap-distance"])
    parser.parse_args(argv)
    try:
        print(f"{tap_distance(kit.read_rules()):g}")
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
