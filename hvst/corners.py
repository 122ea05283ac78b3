import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hvst import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIMITS = Path("signoff/hvst.limits.toml")


class CornerError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Condition:
    """A process, supply and temperature; a corner of the limits file also carries its own name."""
    process: str
    vdd: float
    temp: int
    label: str = field(default="", compare=False)

    @property
    def name(self):
        if self.label:
            return self.label
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{volts}V_{temp}C"


SLOW = Condition("ss", 3.0, 125)


def temperature(value, where):
    """A temperature in whole degrees; -40.9 is refused rather than read as -40."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CornerError(f"{where}: unreadable temperature '{value}'") from None
    if not math.isfinite(number) or number != int(number):
        raise CornerError(f"{where}: temperature '{value}' is not a whole number of degrees")
    return int(number)


def process(value, where):
    if value not in PROCESSES:
        raise CornerError(f"{where}: unknown process '{value}', expected one of {', '.join(PROCESSES)}")
    return value


def limits_corners(path=LIMITS):
    try:
        table = tomllib.loads(kit.read_text(path, CornerError, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: garbled limits file ({error})") from None
    found = []
    for entry in table.get("corner", []):
        try:
            name, vdd = entry["name"], float(entry["vdd"])
            found.append(Condition(process(entry["process"], f"{path}, corner {name}"), vdd,
                                   temperature(entry["temp"], f"{path}, corner {name}"), name))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp") from None
    if not found:
        raise CornerError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    found = next((c for c in limits_corners(path) if c.name == name), None)
    if found is None:
        raise CornerError(f"{path}: no corner {name}")
    return found


# model lines

def models(process):
    """The hv model line alone, for decks of schematic netlists that hold only hv devices."""
    return f".lib {kit.root() / 'libs.tech/ngspice/models/cornerMOShv.lib'} mos_{process}"


def header(process):
    """The model lines of signoff's own decks for a corner of this process."""
    folder = kit.root() / "libs.tech/ngspice/models"
    return "\n".join([f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerMOShv.lib mos_{process}",
                      f".lib {folder}/cornerRES.lib res_typ", f".lib {folder}/cornerCAP.lib cap_typ",
                      f".lib {folder}/cornerHBT.lib hbt_typ", f".lib {folder}/cornerDIO.lib dio_{process}",
                      f".include {folder}/sg13g2_bondpad.lib", ".option seed=1"])
