import os
import re
import sys
from pathlib import Path

from hvst import corners, kit, ngspice, sizing_table

BENCH = Path("benches/hold.sp")
FIGURE = "gm9_hold_pct"
HV_LIBRARY = re.compile(r"""^\.lib\s+("[^"]*"|'[^']*'|\S+)\s+(\S+)$""", re.IGNORECASE)


class HoldError(Exception):
    pass


def header(text, process):
    # the cells hold hv devices only, so the hv line alone is set and counted
    if process not in corners.PROCESSES:
        raise HoldError(f"unknown process '{process}', expected one of {', '.join(corners.PROCESSES)}")
    lines, found = [], 0
    for line in text.splitlines():
        stripped = line.strip()
        if "cornermoshv" in stripped.lower() and not stripped.startswith("*"):
            lines.append(hv_line(stripped, process))
            found += 1
        elif not re.match(r"^\.(temp|param\s+vdd)\b", stripped, re.IGNORECASE):
            lines.append(line)
    if found != 1:
        raise HoldError(f"the model header has {found} cornerMOShv.lib lines, expected one to set the process on")
    return "\n".join(lines)


def hv_line(line, process):
    match = HV_LIBRARY.match(line)
    path = match.group(1).strip("\"'") if match else ""
    if not path.lower().endswith("cornermoshv.lib") or not match.group(2).lower().startswith("mos_"):
        raise HoldError(f"the model header's hv line cannot be set to {process}: '{line}'")
    return f".lib {match.group(1)} mos_{process}"


def conditions(report=sizing_table.REPORT):
    """The conditions that set K of the weak nMOS and pMOS of hvst_gm9_1, from the sizing table."""
    return sizing_table.k_conditions(sizing_table.read_report(report), "GM")


def deck(models, netlist, bench, condition):
    return "\n".join([
        f"* hold of hvst_gm9_1 at {condition.process}, {condition.vdd:g} V, {condition.temp} C",
        header(models, condition.process),
        f".temp {condition.temp}",
        f".param vdd={condition.vdd:g}",
        f".include {netlist}",
        ngspice.body(bench, str(BENCH)),
        ".end",
        "",
    ])


def figures(output, name):
    values = ngspice.values(output, FIGURE, name)
    if len(values) != 2:
        raise HoldError(f"{name}: expected two '{FIGURE} = number' lines, found {len(values)}")
    return values


def run(models, netlist, folder, chosen):
    bench = kit.read_text(BENCH, HoldError, "bench")
    results = []
    for condition in chosen:
        work = ngspice.run_folder(Path(folder) / condition.name)
        path = work / "hold.sp"
        path.write_text(deck(models, netlist, bench, condition))
        output = ngspice.run(path, work)
        (work / "run.out").write_text(output)
        for value in figures(output, condition.name):
            results.append((condition.name, value))
    return results


def main():
    try:
        models = kit.read_text(os.environ["SIGNOFF_HEADER"], HoldError, "model header")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        results = run(models, netlist, folder, conditions())
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, HoldError, sizing_table.SizingError, kit.KitError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"condition {name}: Y left its rail by {value:.6g} %")
        print(f"gm9_hold_k_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
