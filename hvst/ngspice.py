import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hvst import corners, kit

# the kit's .spiceinit alone lets ngspice run two busy threads, so parallel
# workers would share cores; every run folder pins ngspice to one
ONE_THREAD = "set num_threads=1"
FIGURE = re.compile(r"^figure (\w+) (\S+)$")

# the cells' netlists that signoff extract writes
EXTRACTED = Path("build/extracted")


class NgspiceError(Exception):
    pass


def run_folder(path, pdk_root=None):
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    source = kit.spiceinit(pdk_root=pdk_root)
    text = kit.read_text(source, kit.KitError, "the kit's .spiceinit")
    (path / ".spiceinit").write_text(text.rstrip("\n") + "\n" + ONE_THREAD + "\n")
    return path


def run(deck, folder):
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise NgspiceError(f"{folder}: no .spiceinit; make the folder with run_folder()")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise NgspiceError(f"{deck}: ngspice exit {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def body(text, source):
    """A bench without its title line and .end, to go into a composed deck."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise NgspiceError(f"{source}: no title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def values(output, name, source):
    found = []
    for line in output.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise NgspiceError(f"{source}: unreadable figure '{line.strip()}'")
            found.append(value)
    return found


def figures(output, source):
    """The figures that a bench echoes as 'figure NAME VALUE', by name; an unreadable value fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: unreadable figure '{line.strip()}'")
        found[match.group(1)] = value
    return found


def ports(path, cell):
    """The port order of a cell's subcircuit in a netlist."""
    text = kit.read_text(path, NgspiceError, "netlist")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise NgspiceError(f"{path}: no subcircuit {cell}")
    return tuple(match.group(1).split())


def extracted_deck(title, condition, cells, bench, error, extracted=EXTRACTED):
    """The bench after signoff's model header and the netlist that signoff extract wrote of each (cell, ports)."""
    lines = [f"* {title}", corners.header(condition.process), f".temp {condition.temp}"]
    for cell, wired in cells:
        path = (Path(extracted) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise error(f"{path} is missing (run signoff extract signoff/hvst.toml {cell})")
        found = ports(path, cell)
        if found != wired:
            raise error(f"{path}: ports {' '.join(found)}, the bench wires {' '.join(wired)}")
        lines.append(f".include {path}")
    lines.append(body(kit.read_text(bench, error, "bench"), str(bench)))
    return "\n".join(lines) + "\n.end\n"


def workers():
    return len(os.sched_getaffinity(0))


def pool(items, work, errors, progress):
    """work(item) for every item on one worker a core; an expected error becomes the item's result.

    progress(item, result, done, total) is called under one lock as each item ends.
    """
    lock = threading.Lock()
    done = [0]

    def one(item):
        try:
            result = work(item)
        except errors as error:
            result = error
        with lock:
            done[0] += 1
            progress(item, result, done[0], len(items))
        return result

    with ThreadPoolExecutor(max_workers=workers()) as executor:
        return list(executor.map(one, items))
