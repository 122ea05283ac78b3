import argparse
import csv
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from hvst import cells, density, kit, layout, lef, schematic, template

CHECKS = ("drc", "abutment", "lvs", "lef", "original")
FOLDER = Path("build/trial")
LIMITS = "signoff/hvst.limits.toml"


def config(folder, tracks, names):
    quoted = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        f'include = "{LIMITS}"',
        f'name = "trial-{tracks}"',
        "",
        "[library]",
        f"cells = [{quoted}]",
        f'layout = "{folder}/gds/{{cell}}.gds"',
        'schematic = "cells/{cell}.spice"',
        f'lef = ["{folder}/hvst.lef"]',
        'tap = "hvst_tap_1"',
        "",
    ])


def draw(folder, tracks, names):
    """Each cell's GDS at this height, and the generator's error for each cell it refuses."""
    refused = {}
    for name in names:
        out = folder / "gds" / f"{name}.gds"
        try:
            layout.generate(name, f"layout/cells/{name}.py", f"cells/{name}.spice", tracks=tracks).write(out)
        except (layout.LayoutError, template.TemplateError) as error:
            refused[name] = str(error)
    return refused


def draw_reference(folder, commit, names):
    """The cells as the generator of an earlier commit drew them, from that commit's own sources."""
    source = folder / "source"
    shutil.rmtree(source, ignore_errors=True)
    source.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(source)], input=archive, check=True)
    env = dict(os.environ, PYTHONPATH=str(source.resolve()), PYTHONDONTWRITEBYTECODE="1")
    for name in names:
        subprocess.run([sys.executable, "-m", "hvst.layout", name, f"layout/cells/{name}.py",
                        f"cells/{name}.spice", f"build/gds/{name}.gds"], cwd=source, env=env, check=True)
    subprocess.run([sys.executable, "-m", "hvst.lef", "build/lef/hvst.lef", *names], cwd=source, env=env,
                   check=True)
    (folder / "gds").mkdir(exist_ok=True)
    for name in names:
        shutil.copy(source / "build/gds" / f"{name}.gds", folder / "gds" / f"{name}.gds")
    shutil.copy(source / "build/lef/hvst.lef", folder / "hvst.lef")
    return {}


def judge(folder, tracks, names, cores):
    """Run signoff's drawn checks on the drawn cells; the first failing check of each cell, or ''."""
    path = folder / "hvst.toml"
    path.write_text(config(folder, tracks, names))
    out = folder / "signoff"
    subprocess.run(["signoff", "run", str(path), "-j", str(cores), "--only", ",".join(CHECKS), "--out", str(out)],
                   check=False)
    report = json.loads((out / "report.json").read_text())
    failed = {}
    for check in CHECKS:
        result = report["checks"].get(check)
        if result is None:
            for name in names:
                failed.setdefault(name, f"{check} not run")
            continue
        for item in result["items"]:
            if item["status"] == "pass":
                continue
            owners = [name for name in names if item["name"].split("/")[0] == name] or names
            for name in owners:
                failed.setdefault(name, f"{check}: {item['name']}: {item['text']}")
    return failed


def trial(tracks, cores, reference=None):
    folder = FOLDER / str(tracks)
    shutil.rmtree(folder / "gds", ignore_errors=True)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    names = cells.names()
    if reference:
        refused = draw_reference(folder, reference, names)
    else:
        refused = draw(folder, tracks, names)
        drawn = [name for name in names if name not in refused]
        rules_template = template.load(tracks=tracks)
        (folder / "hvst.lef").write_text(lef.library(drawn, folder / "gds", "cells", rules_template))
    drawn = [name for name in names if name not in refused]
    failed = judge(folder, tracks, drawn, cores)
    rows = []
    for name in names:
        row = {"tracks": tracks, "cell": name}
        if name in refused:
            row.update(sites="", area_um2="", activ_pct="", metal2_tracks="", failed=f"generator: {refused[name]}")
        else:
            figures = density.measure(folder / "gds" / f"{name}.gds", name)
            row.update(sites=f"{figures.sites:g}", area_um2=f"{figures.area:.3f}",
                       activ_pct=f"{100 * figures.activ_share:.1f}", metal2_tracks=figures.metal2_tracks,
                       failed=failed.get(name, ""))
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hvst.trial",
                                     description="draw every cell at each row height and run signoff's drawn checks")
    parser.add_argument("tracks", nargs="+", type=int, help="row heights in Metal1 tracks")
    parser.add_argument("--reference", metavar="COMMIT",
                        help="also draw the cells of COMMIT, with its own generator, as the 18-track reference")
    parser.add_argument("-j", "--cores", type=int, default=4)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    rows = []
    try:
        if args.reference:
            rows += trial(18, args.cores, reference=args.reference)
        for tracks in args.tracks:
            rows += trial(tracks, args.cores)
    except (density.DensityError, kit.KitError, schematic.SchematicError, lef.LefError,
            subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / "trial.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['tracks']:>3} {row['cell']:<12} {row['sites']:>3} {row['area_um2']:>8} {row['activ_pct']:>5} "
              f"{row['metal2_tracks']!s:>3}  {row['failed'] or 'pass'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
