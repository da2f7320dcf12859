"""Post script of the ip3 bench that prints the stress figures of every npn13G2 and sg13_lv device."""

import dataclasses
import itertools
import pathlib
import re
import sys

import numpy

from run_folder import run_folder

DEVICE_LIST = "stress_devices.txt"
SWING = "swing"
STATES = {
    SWING: "stress_swing.raw",
    "code 0": "stress_code_zero.raw",
    "iref absent": "stress_iref_absent.raw",
    "vcc before vbias": "stress_vcc_first.raw",
}
GROUND = "0"
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
VARIABLE_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)")
NODE_VOLTAGE = re.compile(r"^v\((.+)\)$")
KINDS = {
    "qnpn13g2": ("npn13G2", ("c", "b", "e")),
    "nsg13_lv_nmos": ("sg13_lv_nmos", ("d", "g", "s", "b")),
    "nsg13_lv_pmos": ("sg13_lv_pmos", ("d", "g", "s", "b")),
}


class StressError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    terminals: dict


@dataclasses.dataclass(frozen=True)
class Worst:
    value: float
    device: str
    state: str
    where: str


def devices(text):
    """The npn13G2 and sg13_lv devices of a flattened listing, each with its terminal nodes."""
    found = []
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        instance, rest = match.groups()
        path, _, leaf = instance.lower().rpartition(".")
        if leaf not in KINDS:
            continue
        kind, labels = KINDS[leaf]
        nodes = rest.lower().split()
        if len(nodes) <= len(labels):
            raise StressError(f"the listing line of {instance} has too few nodes: {line.strip()!r}")
        name = path.partition(".")[2] or instance
        found.append(Device(name, kind, dict(zip(labels, nodes))))
    if not any(device.kind == "npn13G2" for device in found):
        raise StressError("the device list holds no npn13G2")
    if not any(device.kind.startswith("sg13_lv") for device in found):
        raise StressError("the device list holds no sg13_lv device")
    return found


def raw(data):
    """Plot name and node voltages of an ngspice binary raw file, the voltages as arrays over its points."""
    if not data:
        raise StressError("is empty")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError("is not an ngspice binary raw file")
    try:
        header = data[:marker].decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise StressError("has a header that is not text") from None

    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            match = VARIABLE_LINE.match(line)
            if not match:
                raise StressError(f"has a garbled variable line {line!r}")
            variables.append((match.group(2).lower(), match.group(3)))
        elif line.startswith("Variables:"):
            listing = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError("has no readable variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError("holds complex data")
    if count != len(variables):
        raise StressError(f"lists {len(variables)} variables where its header gives {count}")
    if points < 1:
        raise StressError("holds no points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise StressError(f"holds {len(body)} bytes of data where {count} variables at {points} points need "
                          f"{count * points * 8}")

    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise StressError("holds a value that is not finite")
    found = {}
    for column, (name, kind) in enumerate(variables):
        if kind != "voltage":
            continue
        match = NODE_VOLTAGE.match(name)
        node = match.group(1) if match else name
        # an operating point's write puts the plot's scale first, which can be a node of the list as well
        if node in found and not numpy.array_equal(found[node], table[:, column]):
            raise StressError(f"holds the node {node} twice with different values")
        found[node] = table[:, column]
    return fields.get("Plotname", ""), found


def terminal_voltages(device, state, nodes):
    result = {}
    for label, node in device.terminals.items():
        if node == GROUND:
            result[label] = numpy.zeros(1)
        elif node in nodes:
            result[label] = nodes[node]
        else:
            raise StressError(f"{device.name} ({device.kind}) has no voltage at its {label} node {node} "
                              f"in the {state} state")
    return result


def figures(device_list, states):
    """Greatest and least VCE of the npn13G2 and greatest terminal voltage of the sg13_lv devices."""
    vce_max = vce_min = vterm_max = None
    for state, nodes in states.items():
        for device in device_list:
            voltage = terminal_voltages(device, state, nodes)
            if device.kind == "npn13G2":
                vce = voltage["c"] - voltage["e"]
                high = Worst(float(numpy.max(vce)), device.name, state, "collector to emitter")
                if vce_max is None or high.value > vce_max.value:
                    vce_max = high
                if state == SWING:
                    low = Worst(float(numpy.min(vce)), device.name, state, "collector to emitter")
                    if vce_min is None or low.value < vce_min.value:
                        vce_min = low
            else:
                for first, second in itertools.combinations(device.terminals, 2):
                    spread = Worst(float(numpy.max(numpy.abs(voltage[first] - voltage[second]))), device.name,
                                   state, f"{first} to {second}")
                    if vterm_max is None or spread.value > vterm_max.value:
                        vterm_max = spread
    return {"vce_max_v": vce_max, "vce_min_v": vce_min, "vterm_max_v": vterm_max}


def read(folder):
    folder = pathlib.Path(folder)
    path = folder / DEVICE_LIST
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise StressError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise StressError(f"{path}: is not text") from None
    if not text.strip():
        raise StressError(f"{path}: is empty")
    try:
        device_list = devices(text)
    except StressError as error:
        raise StressError(f"{path}: {error}") from None

    states = {}
    for state, name in STATES.items():
        path = folder / name
        try:
            plot, states[state] = raw(path.read_bytes())
        except OSError as error:
            raise StressError(f"{path}: {error.strerror or error}") from None
        except StressError as error:
            raise StressError(f"{path}: {error}") from None
        if state == SWING and not plot.startswith("Transient"):
            raise StressError(f"{path}: holds a {plot or 'nameless'} plot, not a transient")
    return figures(device_list, states)


def main(argv=None):
    folder = run_folder("stress_figures", sys.argv[1:] if argv is None else argv)
    if folder is None:
        return 2
    try:
        result = read(folder)
    except StressError as error:
        print(f"stress_figures: {error}", file=sys.stderr)
        return 1

    for name, worst in result.items():
        print(f"{name} = {worst.value:.6g}")

    # the worst of each figure, in a form that is not judged
    for name, worst in result.items():
        print(f"# worst {name}: {worst.device}, {worst.where}, {worst.state}, {worst.value:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
