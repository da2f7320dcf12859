"""Reading and checking the design request."""

import difflib
import math
import pathlib
import tomllib
from dataclasses import dataclass

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "request.toml"

FIELDS = {
    "band": ["low_ghz", "high_ghz"],
    "tuning": ["low_ghz", "high_ghz"],
    "ports": ["source_ohm", "load_ohm"],
    "supply": ["vcc_v", "vcc_tolerance", "vbias_v", "vbias_tolerance", "iref_ua", "rf_rail_budget_ma"],
    "stage_one": ["current_ma"],
}
PROFILE_FIELDS = ["low_ghz", "high_ghz"]
TABLES = [*FIELDS, "profile"]

# the profile decoder selects one of four code sets
MOST_PROFILES = 4

# bounds of each supply at its tolerance
# below this vcc, stage two cannot hold Q3 at the npn13G2 VCE floor of 0.4 V under Q4 and tank two
VCC_LOWEST_V = 1.32
# the bleeds keep each PMOS diode node under the sg13_lv 1.32 V limit; above this vcc their current runs the
# PMOS mirror past its characterised 20 uA a finger
VCC_HIGHEST_V = 1.96
# below this vbias, at the lowest vcc and slow_hot, the smallest DAC unit sink leaves saturation under its
# switch and cascode
VBIAS_LOWEST_V = 1.04
# the DAC switch gates, the cascode gates and the iref input PMOS see the whole of vbias (sg13_lv limit)
VBIAS_HIGHEST_V = 1.32


class RequestError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    index: int
    name: str
    low_ghz: float
    high_ghz: float

    @property
    def band_ghz(self):
        return [self.low_ghz, self.high_ghz]

    @property
    def centre_ghz(self):
        return round((self.low_ghz + self.high_ghz) / 2, 6)


@dataclass(frozen=True)
class Request:
    low_ghz: float
    high_ghz: float
    source_ohm: float
    load_ohm: float
    vcc_v: float
    vcc_tolerance: float
    vbias_v: float
    rf_rail_budget_ma: float
    stage_current_ma: float
    path: str
    tuning_ghz: tuple = ()
    vbias_tolerance: float = 0.1
    iref_ua: float = 10.0
    profiles: tuple = ()

    @property
    def centre_ghz(self):
        return round((self.low_ghz + self.high_ghz) / 2, 6)

    @property
    def vcc_min_v(self):
        return self.vcc_v * (1 - self.vcc_tolerance)

    @property
    def vcc_max_v(self):
        return self.vcc_v * (1 + self.vcc_tolerance)

    @property
    def vbias_min_v(self):
        return self.vbias_v * (1 - self.vbias_tolerance)

    @property
    def vbias_max_v(self):
        return self.vbias_v * (1 + self.vbias_tolerance)

    def echo(self):
        """The request as plain data, for the "request" key of sizing.json."""
        return {
            "path": self.path,
            "band_ghz": [self.low_ghz, self.high_ghz],
            "tuning_ghz": list(self.tuning_ghz),
            "source_ohm": self.source_ohm,
            "load_ohm": self.load_ohm,
            "vcc_v": self.vcc_v,
            "vcc_tolerance": self.vcc_tolerance,
            "vbias_v": self.vbias_v,
            "vbias_tolerance": self.vbias_tolerance,
            "iref_ua": self.iref_ua,
            "rf_rail_budget_ma": self.rf_rail_budget_ma,
            "stage_one_ma": self.stage_current_ma,
            "profiles": [{"name": profile.name, "band_ghz": profile.band_ghz} for profile in self.profiles],
        }


def _number(path, where, section, name):
    value = section[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RequestError(f"design request {path}: {where}.{name} must be a number, not {value!r}")
    if not value > 0:
        raise RequestError(f"design request {path}: {where}.{name} must be positive, not {value}")
    return float(value)


def _nearest(name, known):
    """The known name most like name, compared without regard to case."""
    by_lower = {candidate.lower(): candidate for candidate in known}
    match = difflib.get_close_matches(name.lower(), list(by_lower), n=1, cutoff=0.0)
    return by_lower[match[0]]


def _unknown(path, where, section, known):
    for name in section:
        if name not in known:
            raise RequestError(f"design request {path}: unknown key {where}.{name}, the nearest known key is "
                               f"{where}.{_nearest(name, known)}")


def _unknown_tables(path, data):
    known = TABLES + [f"{table}.{name}" for table, names in FIELDS.items() for name in names]
    for name in data:
        if name not in TABLES:
            raise RequestError(f"design request {path}: unknown table or key {name}, the nearest known one is "
                               f"{_nearest(name, known)}")
    for table, names in FIELDS.items():
        if isinstance(data.get(table), dict):
            _unknown(path, table, data[table], names)


def _table(path, data, table):
    section = data.get(table)
    if not isinstance(section, dict):
        raise RequestError(f"design request {path} has no [{table}] table")
    missing = [f"{table}.{name}" for name in FIELDS[table] if name not in section]
    if missing:
        raise RequestError(f"design request {path} lacks {', '.join(missing)}")
    return {f"{table}.{name}": _number(path, table, section, name) for name in FIELDS[table]}


def _band(path, where, low, high):
    if low >= high:
        raise RequestError(f"design request {path}: {where}.low_ghz ({low}) must lie below {where}.high_ghz ({high})")


def _profiles(path, data, low_ghz, high_ghz):
    entries = data.get("profile")
    if not isinstance(entries, list) or not entries:
        raise RequestError(f"design request {path} has no [[profile]] table")
    if len(entries) > MOST_PROFILES:
        raise RequestError(f"design request {path}: {len(entries)} profiles, but the decoder holds {MOST_PROFILES}")

    profiles = []
    for index, entry in enumerate(entries):
        where = f"profile[{index}]"
        if not isinstance(entry, dict):
            raise RequestError(f"design request {path}: {where} is not a table")
        name = entry.get("name")
        named = isinstance(name, str) and name.isidentifier()
        _unknown(path, f"profile.{name}" if named else where, entry, ["name", *PROFILE_FIELDS])
        if not named:
            raise RequestError(f"design request {path}: {where}.name must be a plain word, not {name!r}")
        if name in (profile.name for profile in profiles):
            raise RequestError(f"design request {path}: {where}.name {name!r} is given twice")
        where = f"profile.{name}"
        missing = [f"{where}.{field}" for field in PROFILE_FIELDS if field not in entry]
        if missing:
            raise RequestError(f"design request {path} lacks {', '.join(missing)}")
        low, high = (_number(path, where, entry, field) for field in PROFILE_FIELDS)
        _band(path, where, low, high)
        if low < low_ghz or high > high_ghz:
            raise RequestError(f"design request {path}: {where} band {low} to {high} GHz lies outside the tuning "
                               f"range {low_ghz} to {high_ghz} GHz")
        profiles.append(Profile(index, name, low, high))
    return tuple(profiles)


def _within(path, field, value, tolerance_field, tolerance, lowest, highest):
    """Refuse a supply whose low and high ends at its tolerance leave lowest to highest."""
    low = round(value * (1 - tolerance), 9)
    high = round(value * (1 + tolerance), 9)
    if lowest <= low and high <= highest:
        return
    least = math.ceil(round(lowest / (1 - tolerance) * 1000, 6)) / 1000
    most = math.floor(round(highest / (1 + tolerance) * 1000, 6)) / 1000
    if least > most:
        raise RequestError(f"design request {path}: {tolerance_field} = {tolerance:g} spreads {field} = {value:g} V "
                           f"over {low:.4g} to {high:.4g} V, wider than the {lowest:g} to {highest:g} V allowed")
    raise RequestError(f"design request {path}: {field} = {value:g} V lies outside {least:.3f} to {most:.3f} V, "
                       f"the range that keeps it within {lowest:g} to {highest:g} V at {tolerance_field} = "
                       f"{tolerance:g}")


def read(path=None):
    path = pathlib.Path(DEFAULT if path is None else path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RequestError(f"design request {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"design request {path} is not valid TOML: {error}") from None

    _unknown_tables(path, data)
    values = {}
    for table in ("band", "ports", "supply", "tuning"):
        values.update(_table(path, data, table))
        if table in ("band", "tuning"):
            _band(path, table, values[f"{table}.low_ghz"], values[f"{table}.high_ghz"])
    band = values["band.low_ghz"], values["band.high_ghz"]
    tuning = values["tuning.low_ghz"], values["tuning.high_ghz"]
    if band[0] < tuning[0] or band[1] > tuning[1]:
        raise RequestError(f"design request {path}: band {band[0]:g} to {band[1]:g} GHz lies outside the tuning "
                           f"range {tuning[0]:g} to {tuning[1]:g} GHz")

    for name in ("vcc_tolerance", "vbias_tolerance"):
        if values[f"supply.{name}"] >= 0.5:
            raise RequestError(f"design request {path}: supply.{name} must be a fraction below 0.5")
    _within(path, "supply.vcc_v", values["supply.vcc_v"], "supply.vcc_tolerance", values["supply.vcc_tolerance"],
            VCC_LOWEST_V, VCC_HIGHEST_V)
    _within(path, "supply.vbias_v", values["supply.vbias_v"], "supply.vbias_tolerance",
            values["supply.vbias_tolerance"], VBIAS_LOWEST_V, VBIAS_HIGHEST_V)
    # without [stage_one] the sizing chooses the stage-one current within the budget
    stage_current_ma = None
    if "stage_one" in data:
        stage_current_ma = _table(path, data, "stage_one")["stage_one.current_ma"]
        if stage_current_ma >= values["supply.rf_rail_budget_ma"]:
            raise RequestError(f"design request {path}: stage_one.current_ma exceeds supply.rf_rail_budget_ma")
    profiles = _profiles(path, data, values["tuning.low_ghz"], values["tuning.high_ghz"])

    return Request(
        low_ghz=values["band.low_ghz"],
        high_ghz=values["band.high_ghz"],
        source_ohm=values["ports.source_ohm"],
        load_ohm=values["ports.load_ohm"],
        vcc_v=values["supply.vcc_v"],
        vcc_tolerance=values["supply.vcc_tolerance"],
        vbias_v=values["supply.vbias_v"],
        vbias_tolerance=values["supply.vbias_tolerance"],
        iref_ua=values["supply.iref_ua"],
        rf_rail_budget_ma=values["supply.rf_rail_budget_ma"],
        tuning_ghz=(values["tuning.low_ghz"], values["tuning.high_ghz"]),
        stage_current_ma=stage_current_ma,
        profiles=profiles,
        path=str(path),
    )
