"""Reading and checking the design request."""

import pathlib
import tomllib
from dataclasses import dataclass

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "request.toml"

FIELDS = {
    "band": ["low_ghz", "high_ghz"],
    "ports": ["source_ohm", "load_ohm"],
    "supply": ["vcc_v", "vcc_tolerance", "vbias_v", "rf_rail_budget_ma"],
    "stage_one": ["current_ma"],
}


class RequestError(ValueError):
    pass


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

    @property
    def centre_ghz(self):
        return round((self.low_ghz + self.high_ghz) / 2, 6)

    @property
    def vcc_min_v(self):
        return self.vcc_v * (1 - self.vcc_tolerance)

    @property
    def vcc_max_v(self):
        return self.vcc_v * (1 + self.vcc_tolerance)


def read(path=None):
    path = pathlib.Path(DEFAULT if path is None else path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RequestError(f"design request {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"design request {path} is not valid TOML: {error}") from None

    values = {}
    for table, names in FIELDS.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise RequestError(f"design request {path} has no [{table}] table")
        for name in names:
            if name not in section:
                raise RequestError(f"design request {path} lacks {table}.{name}")
            value = section[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RequestError(f"design request {path}: {table}.{name} must be a number, not {value!r}")
            if not value > 0:
                raise RequestError(f"design request {path}: {table}.{name} must be positive, not {value}")
            values[f"{table}.{name}"] = float(value)

    if values["band.low_ghz"] >= values["band.high_ghz"]:
        raise RequestError(f"design request {path}: band.low_ghz ({values['band.low_ghz']}) must lie below "
                           f"band.high_ghz ({values['band.high_ghz']})")
    if values["supply.vcc_tolerance"] >= 0.5:
        raise RequestError(f"design request {path}: supply.vcc_tolerance must be a fraction below 0.5")
    if values["stage_one.current_ma"] >= values["supply.rf_rail_budget_ma"]:
        raise RequestError(f"design request {path}: stage_one.current_ma exceeds supply.rf_rail_budget_ma")

    return Request(
        low_ghz=values["band.low_ghz"],
        high_ghz=values["band.high_ghz"],
        source_ohm=values["ports.source_ohm"],
        load_ohm=values["ports.load_ohm"],
        vcc_v=values["supply.vcc_v"],
        vcc_tolerance=values["supply.vcc_tolerance"],
        vbias_v=values["supply.vbias_v"],
        rf_rail_budget_ma=values["supply.rf_rail_budget_ma"],
        stage_current_ma=values["stage_one.current_ma"],
        path=str(path),
    )
