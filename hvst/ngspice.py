import os
import shutil
import subprocess
from pathlib import Path

from hvst import kit

# the kit's .spiceinit alone lets ngspice run two busy threads, so parallel
# workers would share cores; every run folder pins ngspice to one
ONE_THREAD = "set num_threads=1"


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
