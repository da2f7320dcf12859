"""The corners of the specification table, read from the project's copy of the locked limits.

The sizing applies the request's own vcc and vbias at their tolerance, in the direction that the corner's
supplies take against the typical corner.
"""

import difflib
import functools
import math
import pathlib
import tomllib
import types
from dataclasses import dataclass

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "lna.limits.toml"
NAMES = ("tt", "slow_cold", "slow_hot", "fast_hot")
TYPICAL = "tt"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")

# kit library file of each kind of section, in the order of a deck's header
LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    vbias: float
    temp: float
    params: tuple = ()

    def section(self, kind):
        """The kit's section of one kind (mos, res, cap or hbt), such as mos_ss or cap_wcs."""
        if kind not in LIBRARIES:
            raise CornerError(f"no section of kind {kind!r}, only {', '.join(LIBRARIES)}")
        spread = self.process if kind == "mos" else getattr(self, kind)
        return f"{kind}_{spread}"

    def library(self, kind):
        return LIBRARIES[kind], self.section(kind)

    def libraries(self):
        """The kit's corner files and sections, as (file, section)."""
        return [self.library(kind) for kind in LIBRARIES]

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


def _number(entry, key, name, path):
    if key not in entry:
        raise CornerError(f"{path}: corner {name} has no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{path}: corner {name} has no numeric {key} (got {value!r})")
    return float(value)


def _spread(entry, key, name, path):
    # the table format leaves the sections of the typical corner out, and they are then typical
    if key not in entry and name == TYPICAL:
        return "typ"
    if key not in entry:
        raise CornerError(f"{path}: corner {name} has no {key}")
    spread = entry[key]
    if spread not in SPREADS:
        raise CornerError(f"{path}: corner {name} has {key} = {spread!r}, not one of {', '.join(SPREADS)}")
    return spread


def _corner(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: a corner has no name")
    if name not in NAMES:
        nearest = difflib.get_close_matches(name, NAMES, n=1)
        hint = f", perhaps {nearest[0]}" if nearest else ""
        raise CornerError(f"{path}: corner {name} is not one of {', '.join(NAMES)}{hint}")
    if "process" not in entry:
        raise CornerError(f"{path}: corner {name} has no process")
    process = entry["process"]
    if process not in PROCESSES:
        raise CornerError(f"{path}: corner {name} has the process {process!r}, not one of {', '.join(PROCESSES)}")
    spreads = {key: _spread(entry, key, name, path) for key in ("hbt", "res", "cap")}
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise CornerError(f"{path}: corner {name} has params that are not a table")
    if "vbias" not in params:
        raise CornerError(f"{path}: corner {name} has no params.vbias")
    values = tuple((key, _number(params, key, name, path)) for key in sorted(params))
    return Corner(name, process, vdd=_number(entry, "vdd", name, path), vbias=dict(values)["vbias"],
                  temp=_number(entry, "temp", name, path), params=values, **spreads)


def read(path=LIMITS):
    """The table's corners by name, in the table's order; raises unless it holds exactly the project's corners."""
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
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: a corner is not a table")
        corner = _corner(entry, path)
        if corner.name in found:
            raise CornerError(f"{path}: the corner {corner.name} is given twice")
        found[corner.name] = corner
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise CornerError(f"{path}: no corner {', '.join(missing)}")
    return found


@functools.cache
def table():
    """The corners of the project's limits, read once."""
    return types.MappingProxyType(read(LIMITS))


def names():
    """The corner names in the table's order."""
    return tuple(table())


def get(name, corners=None):
    corners = table() if corners is None else corners
    if name not in corners:
        raise CornerError(f"no corner {name!r}, only {', '.join(corners)}")
    return corners[name]


def typical(corners=None):
    return get(TYPICAL, corners)


def _step(value, nominal):
    return (value > nominal) - (value < nominal)


def supply_step(name, corners=None):
    """-1, 0 or +1 as the corner's vdd lies below, at or above that of the typical corner."""
    return _step(get(name, corners).vdd, typical(corners).vdd)


def bias_step(name, corners=None):
    """-1, 0 or +1 as the corner's vbias lies below, at or above that of the typical corner."""
    return _step(get(name, corners).vbias, typical(corners).vbias)


def by_supply_step(name, low, nominal, high, corners=None):
    """The one of low, nominal and high that the corner's supply step selects."""
    return (low, nominal, high)[supply_step(name, corners) + 1]


def by_bias_step(name, low, nominal, high, corners=None):
    """The one of low, nominal and high that the corner's vbias step selects."""
    return (low, nominal, high)[bias_step(name, corners) + 1]
