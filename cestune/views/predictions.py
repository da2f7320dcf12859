"""The sizing's predictions at every corner and profile, read from build/sizing/predictions.json."""

import json
import math
import pathlib
import tomllib

from cestune import corners

PATH = "build/sizing/predictions.json"
FIGURES = ("s21_db", "nf_db", "iip3_dbm", "peak_ghz", "s11_db", "rf_current_ma", "vce_min_v", "vce_max_v",
           "mu_min")
RAW = ("s21_db", "nf_db", "iip3_dbm")
CODES = ("tank1_code", "tank2_code", "tank1_codes_below", "tank1_codes_above", "tank2_codes_below",
         "tank2_codes_above")


class PredictionError(ValueError):
    pass


def specified_points():
    """The corners of the specification and the profiles at which its s21 row is judged."""
    try:
        names = list(corners.read())
    except corners.CornerError as error:
        raise PredictionError(str(error)) from None
    rows = tomllib.loads(corners.LIMITS.read_text()).get("spec", [])
    profiles = [row.get("at", {}).get("profile") for row in rows if row.get("name") == "s21"]
    if len(profiles) != 1 or not isinstance(profiles[0], list) or not profiles[0]:
        raise PredictionError(f"{corners.LIMITS} gives no profiles for the row s21")
    return names, profiles[0]


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def checked_point(point, index):
    if not isinstance(point, dict):
        raise PredictionError(f"point {index} is not a table")
    where = f"point {index} ({point.get('corner')}, profile {point.get('profile')})"
    if not isinstance(point.get("name"), str) or not point["name"]:
        raise PredictionError(f"{where} has no profile name")
    for figure in FIGURES:
        if not finite(point.get(figure)):
            raise PredictionError(f"{where}: {figure} is {point.get(figure)!r}, not a number")
    model = point.get("model")
    for figure in RAW:
        value = model.get(figure) if isinstance(model, dict) else None
        if not finite(value):
            raise PredictionError(f"{where}: model.{figure} is {value!r}, not a number")
    for figure in CODES:
        value = point.get(figure)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 31:
            raise PredictionError(f"{where}: {figure} is {value!r}, not a five-bit code")
    return point


def read(path, build_name=PATH):
    path = pathlib.Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise PredictionError(f"{build_name} does not exist; run the sizing first") from None
    except json.JSONDecodeError as error:
        raise PredictionError(f"{build_name} is not JSON ({error})") from None
    return read_document(document, build_name)


def read_document(document, build_name=PATH):
    """The points by (corner, profile), each corner and profile of the specification exactly once."""
    entries = document.get("points") if isinstance(document, dict) else None
    if not isinstance(entries, list):
        raise PredictionError(f"{build_name} holds no list of points")
    corner_names, profiles = specified_points()
    points = {}
    for index, entry in enumerate(entries):
        point = checked_point(entry, index)
        key = (point.get("corner"), point.get("profile"))
        if key[0] not in corner_names or key[1] not in profiles:
            raise PredictionError(f"point {index} is at {key[0]!r} in profile {key[1]!r}, which the specification "
                                  f"does not name")
        if key in points:
            raise PredictionError(f"{build_name} holds {key[0]} in profile {key[1]} twice")
        points[key] = point
    for corner in corner_names:
        for profile in profiles:
            if (corner, profile) not in points:
                raise PredictionError(f"{build_name} holds no point at {corner} in profile {profile}")
    for profile in profiles:
        names = {points[corner, profile]["name"] for corner in corner_names}
        if len(names) != 1:
            raise PredictionError(f"profile {profile} is named {' and '.join(sorted(names))} at different corners")
    return document, {(corner, profile): points[corner, profile] for corner in corner_names for profile in profiles}
