import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

from hvst import kit

# the kit's deck names its rules Ant.a to Ant.i, some per layer (Ant.b_Metal1)
RULE_PREFIX = "Ant."

SUMMARY = re.compile(r"\bFound (\S+) (net|pin) violations\.")
RATIO = re.compile(r"^\s*(Partial|Cumulative) area ratio:\s*(\S+)\s*$")
REQUIRED = re.compile(r"^\s*Required ratio:\s*(\S+)\s+\(([^)]*)\)\s*(\(VIOLATED\))?\s*$")
HEADING = re.compile(r"^\s*(Net|Pin|Layer):\s*(\S.*?)\s*$")


class AntennaError(Exception):
    pass


@dataclass
class Ratio:
    net: str
    pin: str
    layer: str
    kind: str
    value: float
    required: float
    marked: bool

    @property
    def violated(self):
        return self.marked or (self.required > 0 and self.value > self.required)

    @property
    def share(self):
        return self.value / self.required


@dataclass
class Result:
    source: str
    errors: dict = field(default_factory=dict)
    checked: int = 0
    worst: Ratio | None = None

    @property
    def total(self):
        return sum(self.errors.values())


def parse_float(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise AntennaError(f"{path}: garbled {what} '{text}'") from None


def klayout(path):
    """Errors per rule in the report database of the kit's antenna deck."""
    text = kit.read_text(path, AntennaError, "antenna report database")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: garbled antenna report database ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a KLayout report database (root <{root.tag}>)")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path}: the report database has no categories or no items")

    rules = [(category.findtext("name") or "").strip("'") for category in categories.findall("category")]
    if not any(rule.startswith(RULE_PREFIX) for rule in rules):
        raise AntennaError(f"{path}: no antenna rule ({RULE_PREFIX}*) in the report database")

    result = Result(str(path), {rule: 0 for rule in rules}, len(rules))
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AntennaError(f"{path}: an item names no rule")
        result.errors[rule] = result.errors.get(rule, 0) + 1
    return result


def openroad_summary(path):
    """The net and pin counts of check_antennas in an OpenROAD log; each must stand exactly once."""
    text = kit.read_text(path, AntennaError, "OpenROAD log")
    counts = {}
    for value, kind in SUMMARY.findall(text):
        if kind in counts:
            raise AntennaError(f"{path}: check_antennas reported {kind} violations twice")
        if not value.isdigit():
            raise AntennaError(f"{path}: garbled count of {kind} violations '{value}'")
        counts[kind] = int(value)
    for kind in ("net", "pin"):
        if kind not in counts:
            raise AntennaError(f"{path}: no count of {kind} violations from check_antennas")
    return counts


def openroad_ratios(path):
    """Every ratio of a verbose check_antennas report, with the required ratio printed under it."""
    text = kit.read_text(path, AntennaError, "check_antennas report")
    ratios = []
    place = {"Net": None, "Pin": None, "Layer": None}
    pending = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        heading = HEADING.match(line)
        ratio = RATIO.match(line)
        required = REQUIRED.match(line)
        if pending is not None and not required:
            raise AntennaError(f"{path}:{line_number}: a {pending[0].lower()} area ratio without its required ratio")
        if heading:
            place[heading.group(1)] = heading.group(2)
            if heading.group(1) == "Net":
                place["Pin"] = place["Layer"] = None
        elif ratio:
            if None in place.values():
                raise AntennaError(f"{path}:{line_number}: a ratio outside a net, pin and layer")
            pending = (ratio.group(1), parse_float(ratio.group(2), f"{path}:{line_number}", "ratio"))
        elif required:
            if pending is None:
                raise AntennaError(f"{path}:{line_number}: a required ratio without its ratio")
            value = parse_float(required.group(1), f"{path}:{line_number}", "required ratio")
            ratios.append(Ratio(place["Net"], place["Pin"].split()[0], place["Layer"],
                                required.group(2).strip(), pending[1], value, bool(required.group(3))))
            pending = None
        else:
            raise AntennaError(f"{path}:{line_number}: cannot read '{line.strip()[:80]}'")
    if pending is not None:
        raise AntennaError(f"{path}: the report ends inside a ratio")
    if not ratios:
        raise AntennaError(f"{path}: the check_antennas report lists no ratio")
    return ratios


def worst(ratios):
    """The ratio nearest its limit, among those with a limit."""
    limited = [ratio for ratio in ratios if ratio.required > 0]
    if not limited:
        return None
    return max(limited, key=lambda ratio: ratio.share)


def openroad(log, report):
    """check_antennas on the routed block: its own counts, and every ratio of its report against its limit."""
    counts = openroad_summary(log)
    ratios = openroad_ratios(report)
    violated = [ratio for ratio in ratios if ratio.violated]
    errors = {"nets": counts["net"], "pins": counts["pin"], "ratios": len(violated)}
    return Result(str(report), errors, len(ratios), worst(ratios)), violated


def describe(ratio):
    return (f"{ratio.net} at {ratio.pin} on {ratio.layer}: {ratio.kind} ratio {ratio.value:g} "
            f"against {ratio.required:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.antennas",
                                     description="Fail on an antenna violation of the routed block.")
    tools = parser.add_subparsers(dest="tool", required=True)
    deck = tools.add_parser("klayout", help="the report database of the kit's antenna deck")
    deck.add_argument("report")
    checker = tools.add_parser("openroad", help="the log and verbose report of check_antennas")
    checker.add_argument("log")
    checker.add_argument("report")
    args = parser.parse_args(argv)

    try:
        if args.tool == "klayout":
            result = klayout(args.report)
            for rule, count in sorted(result.errors.items()):
                if count:
                    print(f"error: {args.report}: {count} error(s) of {rule}", file=sys.stderr)
            summary = f"{result.total} error(s) in {result.checked} rules"
        else:
            result, violated = openroad(args.log, args.report)
            for ratio in violated:
                print(f"error: {args.report}: {describe(ratio)}", file=sys.stderr)
            summary = (f"{result.errors['nets']} net and {result.errors['pins']} pin violation(s), "
                       f"{result.errors['ratios']} of {result.checked} ratios over their limit")
            if result.worst is not None:
                summary += f", nearest its limit {describe(result.worst)}"
    except AntennaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{result.source}: {summary}")
    return 1 if result.total else 0


if __name__ == "__main__":
    sys.exit(main())
