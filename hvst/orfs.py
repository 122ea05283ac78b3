import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from hvst import cells, kit, rings

PLATFORM = "hvst"
VARIANT = "base"
# what a finished run must leave in its results folder
RESULTS = ("6_final.odb", "6_final.def", "6_final.gds", "6_final.v", "6_final.spef")
ROUTE_LOG = "5_2_route.log"
ROUTE_REPORT = "5_route_drc.rpt"
REPORT_LOG = "6_report.log"
DRC_REPORT = "6_drc.lyrdb"
# a step's failure as OpenROAD, OpenSTA, Yosys and KLayout print it
FAILURE = re.compile(r"^(\[ERROR [A-Z]+-\d+\]|Error: |ERROR: )", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
DONE = "[INFO DRT-0198] Complete detail routing."
NO_RCX = "OpenRCX is not enabled for this platform"
VIOLATION = re.compile(r"^violation type: (.+)$")
BOX = re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer (\S+)\s*$")


class OrfsError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """The folders of one design's run under ORFS's WORK_HOME."""
    work: Path
    design: str

    def folder(self, kind):
        return self.work / kind / PLATFORM / self.design / VARIANT

    @property
    def results(self):
        return self.folder("results")

    @property
    def logs(self):
        return self.folder("logs")

    @property
    def reports(self):
        return self.folder("reports")


def route_report(path):
    """The violations of the detailed router's report, as (type, layer); an empty report holds none."""
    text = kit.read_text(path, OrfsError, "detailed route report")
    found = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        match = VIOLATION.match(line)
        if match:
            found.append([match.group(1).strip(), None, number])
        elif BOX.match(line):
            if not found or found[-1][1] is not None:
                raise OrfsError(f"{path}:{number}: a bounding box outside a violation")
            found[-1][1] = BOX.match(line).group(1)
        elif line.strip() and not line.lstrip().startswith("srcs:"):
            raise OrfsError(f"{path}:{number}: cannot read '{line.strip()[:80]}'")
    for kind, layer, number in found:
        if layer is None:
            raise OrfsError(f"{path}:{number}: violation {kind} has no bounding box")
    return [(kind, layer) for kind, layer, _ in found]


def route_log(path):
    """The detailed router's violations after its last iteration, from its log, which must say it completed."""
    text = kit.read_text(path, OrfsError, "detailed route log")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise OrfsError(f"{path}: no count of violations from the detailed router")
    if DONE not in text:
        raise OrfsError(f"{path}: the detailed router did not complete")
    if not counts[-1].isdigit():
        raise OrfsError(f"{path}: garbled count of violations '{counts[-1]}'")
    return int(counts[-1])


def drc_report(path):
    """The items of a KLayout report database as (rule, cell); a report in which the deck ran no rule fails."""
    text = kit.read_text(path, OrfsError, "DRC report")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise OrfsError(f"{path}: garbled DRC report ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise OrfsError(f"{path}: not a KLayout report database with items")
    if not root.findall("categories/category"):
        raise OrfsError(f"{path}: the deck ran no rule")
    found = []
    for item in root.iterfind("items/item"):
        rule, cell = item.findtext("category"), item.findtext("cell")
        if not rule:
            raise OrfsError(f"{path}: an item names no rule")
        found.append((rule.strip().strip("'"), (cell or "").strip()))
    return found


def failures(folder):
    """Lines of the step logs that report an error, as (log, line)."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise OrfsError(f"{folder}: no step log")
    found = []
    for log in logs:
        text = kit.read_text(log, OrfsError, "step log")
        found += [(log.name, match.group(0) + text[match.end():].split("\n", 1)[0]) for match in FAILURE.finditer(text)]
    return found


def central_changes(written, final, central=None):
    """How the flow changed the central cells of the written netlist: an instance gone, another cell, a pin moved."""
    central = set(central if central is not None else cells.names("central"))
    try:
        before, after = rings.read_netlist(written), rings.read_netlist(final)
    except rings.RingError as error:
        raise OrfsError(str(error)) from None
    kept = {name: entry for name, entry in before.items() if entry[0] in central}
    if not kept:
        raise OrfsError(f"{written}: no instance of a central cell")
    problems = []
    for name, (cell, pins) in sorted(kept.items()):
        if name not in after:
            problems.append(f"{name} ({cell}) is gone")
            continue
        if after[name][0] != cell:
            problems.append(f"{name} is {after[name][0]}, written as {cell}")
            continue
        for pin, net in sorted(pins.items()):
            if after[name][1].get(pin) != net:
                problems.append(f"{name}/{pin} is on {after[name][1].get(pin)}, written on {net}")
    return problems


def check(run, written=None, drc=False):
    """Every problem of a finished run: a failed step, a missing result, a route violation, a changed central cell,
    and with drc an item of ORFS's make drc."""
    problems = [f"{log}: {line}" for log, line in failures(run.logs)]
    for name in RESULTS:
        path = run.results / name
        if not path.is_file() or path.stat().st_size == 0:
            problems.append(f"{path}: missing or empty")
    left = route_log(run.logs / ROUTE_LOG)
    if left:
        problems.append(f"{run.logs / ROUTE_LOG}: {left} violation(s) after the last iteration")
    for kind, layer in route_report(run.reports / ROUTE_REPORT):
        problems.append(f"{run.reports / ROUTE_REPORT}: {kind} on {layer}")
    report = kit.read_text(run.logs / REPORT_LOG, OrfsError, "final report log")
    if NO_RCX in report:
        problems.append(f"{run.logs / REPORT_LOG}: {NO_RCX}")
    if drc:
        problems += [f"{run.reports / DRC_REPORT}: {rule} in {cell}" for rule, cell in drc_report(run.reports / DRC_REPORT)]
    if written is not None:
        problems += [f"{run.results / '6_final.v'}: {problem}"
                     for problem in central_changes(written, run.results / "6_final.v")]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.orfs", description="Check the reports of a finished ORFS run.")
    parser.add_argument("work", help="the run's WORK_HOME")
    parser.add_argument("design", help="its DESIGN_NICKNAME")
    parser.add_argument("--written", help="the structural netlist whose central cells must stand as written")
    parser.add_argument("--drc", action="store_true", help="also read the report of ORFS's make drc")
    args = parser.parse_args(argv)
    run = Run(Path(args.work), args.design)
    try:
        problems = check(run, args.written, args.drc)
    except OrfsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{run.results}: every step ran, no route violation, the SPEF written"
          + (", no DRC item" if args.drc else "") + (", every central cell as written" if args.written else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
