"""The corners of the specification table, read from the project's copy of the locked limits."""

import math
import pathlib
import tomllib
from dataclasses import dataclass

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "lna.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()

    def libraries(self):
        """The kit's corner files and sections, as (file, section)."""
        return [("cornerMOSlv.lib", f"mos_{self.process}"), ("cornerRES.lib", f"res_{self.res}"),
                ("cornerCAP.lib", f"cap_{self.cap}"), ("cornerHBT.lib", f"hbt_{self.hbt}")]

    def header(self):
        """Deck lines that set the corner: the kit's sections, the temperature, vdd and the table's parameters."""
        lines = [f".lib {file} {section}" for file, section in self.libraries()]
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params]
        return lines

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise CornerError(f"corner {self.name} sets no {name}")


def _number(entry, key, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"corner {name} has no numeric {key} (got {value!r})")
    return float(value)


def _corner(entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"a corner has no name: {entry!r}")
    process = entry.get("process")
    if process not in PROCESSES:
        raise CornerError(f"corner {name} has the process {process!r}, not one of {', '.join(PROCESSES)}")
    spreads = {}
    for key in ("hbt", "res", "cap"):
        spread = entry.get(key, "typ")
        if spread not in SPREADS:
            raise CornerError(f"corner {name} has {key} = {spread!r}, not one of {', '.join(SPREADS)}")
        spreads[key] = spread
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise CornerError(f"corner {name} has params that are not a table")
    values = tuple((key, _number(params, key, name)) for key in sorted(params))
    return Corner(name, process, _number(entry, "vdd", name), _number(entry, "temp", name), params=values,
                  **spreads)


def read(path=LIMITS):
    """The table's corners by name, in the table's order."""
    path = pathlib.Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    entries = document.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] table")
    corners = {}
    for entry in entries:
        corner = _corner(entry)
        if corner.name in corners:
            raise CornerError(f"{path}: the corner {corner.name} is given twice")
        corners[corner.name] = corner
    return corners
