"""Schematics of lna_input and of the whole lna, written from the sizing into build/netlist."""

import json
import math
import pathlib

import jinja2

from cestune import files
from cestune.spice_format import micron

TEMPLATES = pathlib.Path(__file__).parent / "templates"

# the schematic keeps the kit's npn13G2 emitter whatever the layout draws
EMITTER = {"le": "0.9u", "we": "0.07u"}

# LA LB SUB, as the project's inductor2 subcircuit has them
INDUCTOR_TERMINALS = 3

HBTS = ("q1", "q2", "qref")
CAPACITORS = ("cin", "cex", "cdec")
MOST_REPEATS = 16
RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")


class SizingError(ValueError):
    pass


def load_document(path):
    path = pathlib.Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise SizingError(f"{path}: no sizing, run the size step first") from error
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from error
    if not isinstance(document, dict) or not isinstance(document.get("input"), dict):
        raise SizingError(f"{path}: no object under the key 'input'")
    return document


def load_sizing(path):
    return load_document(path)["input"]


def checked_number(sizing, key, field, low=0.0):
    try:
        value = sizing[key][field]
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizing input has no {key}.{field}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise SizingError(f"sizing input {key}.{field} = {value!r} is not a number above {low:g}")
    return float(value)


def _count(sizing, key, field, high):
    try:
        value = sizing[key][field]
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizing input has no {key}.{field}") from error
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= high:
        raise SizingError(f"sizing input {key}.{field} = {value!r} is not a whole number from 1 to {high}")
    return value


def repeats(entry):
    """How many equal units draw a capacitor (one where the sizing gives no count)."""
    count = entry.get("count", 1) if isinstance(entry, dict) else 1
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MOST_REPEATS:
        raise SizingError(f"a capacitor count of {count!r} is not a whole number from 1 to {MOST_REPEATS}")
    return count


def devices(sizing):
    """Checked device sizes in the template's form (lengths as SPICE strings)."""
    if not isinstance(sizing, dict):
        raise SizingError("sizing input is not an object")
    context = {}
    for key in HBTS:
        context[key] = {"instances": _count(sizing, key, "instances", 64), "nx": _count(sizing, key, "nx", 10)}
    for key in CAPACITORS + RESISTORS:
        context[key] = {"w": micron(checked_number(sizing, key, "w_um")),
                        "l": micron(checked_number(sizing, key, "l_um"))}
    for key in CAPACITORS:
        context[key]["count"] = repeats(sizing[key])
    context["ls"] = {
        "w": micron(checked_number(sizing, "ls", "w_um")),
        "s": micron(checked_number(sizing, "ls", "s_um")),
        "d": micron(checked_number(sizing, "ls", "d_um")),
        "turns": _count(sizing, "ls", "turns", 16),
    }
    return context


def environment(extra=()):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader([*extra, TEMPLATES]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(sizing, source="build/sizing/sizing.json"):
    template = environment().get_template("lna_input.spice.j2")
    return template.render(
        source=source,
        emitter=EMITTER,
        inductor_terminals=INDUCTOR_TERMINALS,
        **devices(sizing),
    )


def run(build):
    build = pathlib.Path(build)
    sizing_path = build / "sizing" / "sizing.json"
    document = load_document(sizing_path)
    cell = render(document["input"], source=sizing_path.as_posix())

    from cestune.netlist import lna
    text, absent = lna.render(document, source=sizing_path.as_posix())
    from cestune.netlist import tank_check
    for name in ("tank_one", "tank_two"):
        if name in document:
            misses = tank_check.decoupling_misses(document[name], text)
            if misses:
                raise SizingError(f"{name} in lna.spice: {'; '.join(misses)}")

    target = build / "netlist" / "lna_input.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(target, cell)
    files.write_text(target.parent / "lna.spice", text)
    if absent:
        print(f"cestune netlist: lna.spice has no {', '.join(absent)} yet", flush=True)
    return target
