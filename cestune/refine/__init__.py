"""Refinement of the sizing by batch ngspice runs of the lna schematic at tt, written into build/sizing/refined.json."""

import hashlib
import json
import pathlib
import shutil

from cestune import files
from cestune.refine import loop, simulation
from cestune.sizing import characterise

ITERATIONS = 3
CODE_RANGES = {"nf_code": range(16), "gain_code": range(16), "tank1_code": loop.TANK_CODES,
               "tank2_code": loop.TANK_CODES, "cex_code": loop.CEX_CODES}


class SizingError(ValueError):
    pass


def profiles_of(document):
    entries = document.get("profiles")
    if not isinstance(entries, list) or not entries:
        raise SizingError("the sizing has no profiles")
    profiles = []
    for index, entry in enumerate(entries):
        try:
            low, high = (float(value) for value in entry["band_ghz"])
            codes = {code: entry[code] for code in simulation.CODES}
            name = str(entry["name"])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"profile {index} of the sizing cannot be read: {error!r}") from None
        for code, value in codes.items():
            if isinstance(value, bool) or not isinstance(value, int) or value not in CODE_RANGES[code]:
                raise SizingError(f"profile {name}: {code} = {value!r} is not a whole number from 0 to "
                                  f"{CODE_RANGES[code].stop - 1}")
        if not 0 < low < high:
            raise SizingError(f"profile {name} has the band {low} to {high} GHz")
        profiles.append(loop.Profile(name, low * 1e9, high * 1e9, codes))
    return profiles


def first_state(document, profiles, lg_nh=None):
    """The sizing's codes, with Lg from the bench parameters where given, else from the sizing."""
    sizing = document["input"]
    try:
        if lg_nh is None:
            bank = document.get("cex_bank")
            lg_nh = bank["lg_nh"] if isinstance(bank, dict) and "lg_nh" in bank else sizing["lg_nh"]
        lg_nh = float(lg_nh)
        ls_nh = float(sizing["ls"]["l_nh"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the sizing gives no Lg or Ls: {error!r}") from None
    return loop.State(lg_nh, [dict(profile.codes) for profile in profiles], ls_nh)


def tank_tables(document):
    """Each tank's predicted resonance in Hz for every code, where the sizing gives one."""
    tables = {}
    for tank, key in (("tank1", "tank_one"), ("tank2", "tank_two")):
        entry = document.get(key)
        values = entry.get("f0_ghz_per_code") if isinstance(entry, dict) else None
        if isinstance(values, list) and len(values) == len(loop.TANK_CODES):
            try:
                tables[tank] = [float(value) * 1e9 for value in values]
            except (TypeError, ValueError):
                raise SizingError(f"{key}.f0_ghz_per_code holds a value that is not a number") from None
    return tables


def supplies(document):
    request = document.get("request")
    if isinstance(request, dict):
        supply = request.get("supply", request)
        try:
            return float(supply["vcc_v"]), float(supply["vbias_v"])
        except (KeyError, TypeError, ValueError):
            pass
    from cestune.sizing import request as request_reader
    default = request_reader.read(None)
    return default.vcc_v, default.vbias_v


def rounded(results):
    return {name: (None if value is None else round(value, 6 if name.endswith("_hz") else 4))
            for name, value in results.items()}


def summary(outcome, profiles, start, targets):
    entries = []
    for index, profile in enumerate(profiles):
        results = outcome.results[index]
        entries.append({
            "name": profile.name,
            "band_ghz": [round(profile.low_hz / 1e9, 6), round(profile.high_hz / 1e9, 6)],
            "sized_codes": start.codes[index],
            "refined_codes": outcome.state.codes[index],
            "simulated": rounded(results),
            "unmet": loop.misses(profile, results, targets),
        })
    return {
        "generated_by": "cestune refine",
        "corner": "tt",
        "iterations_run": outcome.iterations,
        "iterations_allowed": ITERATIONS,
        "targets": {"s11_max_db": targets.s11_max_db, "s21_peak_in_band": targets.peak_in_band},
        "lg_nh": {"sized": start.lg_nh, "refined": outcome.state.lg_nh},
        "profiles": entries,
        "unmet": outcome.unmet,
        "history": [{"lg_nh": record["state"].lg_nh, "codes": record["state"].codes,
                     "simulated": [rounded(results) for results in record["results"]]}
                    for record in outcome.history],
    }


def report(document):
    lines = [f"cestune refine: {document['iterations_run']} of {document['iterations_allowed']} iterations at tt, "
             f"Lg {document['lg_nh']['sized']:g} nH to {document['lg_nh']['refined']:g} nH"]
    for entry in document["profiles"]:
        simulated = entry["simulated"]
        peak = simulated["f0_hz"]
        lines.append(f"  {entry['name']}: codes {entry['refined_codes']}, S11 {simulated['s11_low_db']} and "
                     f"{simulated['s11_high_db']} dB at the band edges, S21 peak "
                     f"{'none' if peak is None else f'{peak / 1e9:.4g} GHz'}")
    if document["unmet"]:
        lines.append("cestune refine: not met:")
        lines += [f"  {miss}" for miss in document["unmet"]]
    else:
        lines.append("cestune refine: every profile meets S11 at both band edges and its S21 peak")
    return "\n".join(lines)


def refine(document, simulate, iterations=ITERATIONS, targets=loop.Targets(), lg_nh=None):
    profiles = profiles_of(document)
    start = first_state(document, profiles, lg_nh)
    outcome = loop.refine(start, profiles, simulate, targets, iterations, tank_tables(document))
    return summary(outcome, profiles, start, targets)


def run(build):
    build = pathlib.Path(build)
    path = build / "sizing" / "sizing.json"
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing, run the size step first") from None
    try:
        document = json.loads(content)
    except ValueError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    if not isinstance(document, dict) or not isinstance(document.get("input"), dict):
        raise SizingError(f"{path}: no object under the key 'input'")
    profiles = profiles_of(document)
    vdd, vbias = supplies(document)
    include = build / "sizing" / "profiles.inc"
    if not include.is_file():
        raise SizingError(f"{include}: no profile include, run the size step first")
    try:
        characterise.kit_ngspice()
    except RuntimeError as error:
        raise simulation.SimulationError(str(error)) from None
    simulate = simulation.Simulator(build, [profile.name for profile in profiles], vdd, vbias)
    if "lg" not in simulate.parameters:
        raise SizingError(f"{include} gives no lg")

    shutil.rmtree(build / "refine", ignore_errors=True)
    result = refine(document, simulate, lg_nh=simulation.nanohenry(simulate.parameters["lg"]))
    result = {"sizing_sha256": hashlib.sha256(content).hexdigest(), **result}
    target = build / "sizing" / "refined.json"
    files.write_text(target, json.dumps(result, indent=2) + "\n")
    print(report(result), flush=True)
    return result
