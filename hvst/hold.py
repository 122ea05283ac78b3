import os
import re
import sys
from pathlib import Path

from hvst import kit, ngspice

# the conditions that set K of the weak nMOS and the weak pMOS in the design
# review; the sizing study will supply them from reports/sizing.csv
CONDITIONS = (
    ("fs_3p00V_m40C", "fs", 3.0, -40),
    ("sf_3p60V_125C", "sf", 3.6, 125),
)
BENCH = Path("benches/hold.sp")
FIGURE = "gm9_hold_pct"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HV_LIBRARY = re.compile(r"""^\.lib\s+("[^"]*"|'[^']*'|\S+)\s+(\S+)$""", re.IGNORECASE)


class HoldError(Exception):
    pass


def header(text, process):
    # the cells hold hv devices only, so the hv line alone is set and counted
    if process not in PROCESSES:
        raise HoldError(f"unknown process '{process}', expected one of {', '.join(PROCESSES)}")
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


def body(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise HoldError(f"{BENCH}: no title line")
    rest = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(rest)


def deck(models, netlist, bench, process, vdd, temp):
    return "\n".join([
        f"* hold of hvst_gm9_1 at {process}, {vdd} V, {temp} C",
        header(models, process),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
        body(bench),
        ".end",
        "",
    ])


def figures(output, name):
    values = []
    for line in output.splitlines():
        match = re.match(rf"^\s*{re.escape(FIGURE)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise HoldError(f"{name}: unreadable figure '{line.strip()}'") from None
    if len(values) != 2:
        raise HoldError(f"{name}: expected two '{FIGURE} = number' lines, found {len(values)}")
    return values


def run(models, netlist, folder):
    bench = kit.read_text(BENCH, HoldError, "bench")
    results = []
    for name, process, vdd, temp in CONDITIONS:
        work = ngspice.run_folder(Path(folder) / name)
        path = work / "hold.sp"
        path.write_text(deck(models, netlist, bench, process, vdd, temp))
        output = ngspice.run(path, work)
        (work / "run.out").write_text(output)
        for value in figures(output, name):
            results.append((name, value))
    return results


def main():
    try:
        models = kit.read_text(os.environ["SIGNOFF_HEADER"], HoldError, "model header")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        results = run(models, netlist, folder)
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, HoldError, kit.KitError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"condition {name}: Y left its rail by {value:.6g} %")
        print(f"gm9_hold_k_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
