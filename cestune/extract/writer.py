import re
import sys
from dataclasses import dataclass, field

# labels that the kit's inductor2 PCell places on its own pins
SPIRAL_LABELS = {"la", "lb", "lc"}
TIES = {"ptap1", "ntap1"}
MICRO = 1e-6


class WriterError(ValueError):
    pass


@dataclass
class Spiral:
    """Spiral geometry in the form of the spiral reader's results; lengths in micrometres."""

    w: float
    s: float
    d: float
    turns: int
    shorted: bool = False
    reasons: list = field(default_factory=list)
    marker_box: tuple = None


def read_ports(schematic, cell):
    """Port order of cell in the schematic's .subckt line."""
    lines = []
    try:
        text = open(schematic).read()
    except OSError as error:
        raise WriterError(f"can't read the schematic {schematic}: {error.strerror}") from None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            ports = [token for token in tokens[2:] if "=" not in token]
            if not ports:
                raise WriterError(f"{schematic}: .subckt {cell} has no ports")
            return ports
    raise WriterError(f"{schematic}: no .subckt {cell}")


def subcircuit_terminals(library, name):
    """Terminal count of a .subckt in a SPICE library."""
    try:
        text = open(library).read()
    except OSError as error:
        raise WriterError(f"can't read {library}: {error.strerror}") from None
    for raw in text.splitlines():
        tokens = raw.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return len([token for token in tokens[2:] if "=" not in token])
    raise WriterError(f"{library}: no .subckt {name}")


def aliases(name):
    return [part for part in re.split(r"[|,]", name) if part]


def label_of(alias):
    """The label behind a net name, without the suffix that tells apart pieces of one label."""
    match = re.match(r"^([^$].*?)\$\d+$", alias)
    return match.group(1) if match else alias


class NetNames:
    """Nets of the deck netlist joined across substrate and well ties, with the names to write."""

    def __init__(self, netlist, ports):
        self.parent = {}
        for net in netlist.nets():
            self.parent.setdefault(net, net)
        for device in netlist.devices:
            if device.model in TIES:
                first, second = device.nets
                self.parent[self.find(first)] = self.find(second)

        groups = {}
        for net in self.parent:
            groups.setdefault(self.find(net), []).append(net)

        self.name = {}
        used = set()
        unnamed = 0
        for root, members in sorted(groups.items(), key=lambda item: sorted(item[1])):
            labels = []
            for member in sorted(members):
                labels += [label_of(alias) for alias in aliases(member) if label_of(alias) not in labels]
            port_labels = [port for port in ports if port in labels]
            other_labels = [label for label in labels
                            if not label.startswith("$") and label.lower() not in SPIRAL_LABELS]
            if len(port_labels) > 1:
                print(f"cestune extract: ports {' and '.join(port_labels)} are one net in the layout",
                      file=sys.stderr)
            if port_labels:
                chosen = port_labels[0]
            elif other_labels:
                chosen = other_labels[0]
            else:
                unnamed += 1
                chosen = f"net{unnamed}"
            if chosen in used:
                print(f"cestune extract: {chosen} is in more than one piece in the layout; the others get "
                      f"their own names", file=sys.stderr)
            while chosen in used:
                unnamed += 1
                chosen = f"net{unnamed}"
            used.add(chosen)
            for member in members:
                self.name[member] = chosen

        for port in ports:
            if port not in used:
                print(f"cestune extract: port {port} has no label on a net of the layout", file=sys.stderr)

    def find(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def __getitem__(self, net):
        return self.name[net]


def spiral_ends(nets):
    """The deck orders an inductor's ends by position; put the end labelled LA first."""
    first, second = nets[0], nets[1]
    first_labels = {alias.lower() for alias in aliases(first)}
    second_labels = {alias.lower() for alias in aliases(second)}
    if "lb" in first_labels and "la" in second_labels:
        return (second, first) + tuple(nets[2:])
    return tuple(nets)


def length(value):
    return f"{value:.6g}u"


def inductor_line(name, nets, spiral, terminals=3):
    """Instance line of the project's inductor2 model; spiral lengths in micrometres."""
    if terminals not in (2, 3):
        raise WriterError(f"inductor2 with {terminals} terminals is not supported")
    if spiral.turns < 1 or min(spiral.w, spiral.s, spiral.d) <= 0:
        raise WriterError(f"spiral {name} has no usable geometry: {spiral}")
    # the reader counts the TopMetal2 pieces that are really separate, as the deck does, so a short stays visible
    if spiral.shorted:
        reasons = "; ".join(getattr(spiral, "reasons", None) or ["no reason given"])
        print(f"cestune extract: spiral {name} is shorted ({reasons}); written with the {spiral.turns} turns "
              f"that are really separate", file=sys.stderr)
    pins = " ".join(nets[:terminals])
    return (f"X{name} {pins} inductor2 w={length(spiral.w)} s={length(spiral.s)} d={length(spiral.d)} "
            f"nr_r={spiral.turns}")


def device_line(name, device, nets):
    parameters = device.parameters
    if device.model == "npn13G2":
        return (f"X{name} {' '.join(nets)} npn13G2 Nx={int(round(parameters['Nx']))} "
                f"le={length(parameters['le'] / MICRO)} we={length(parameters['we'] / MICRO)}")
    if device.model == "rppd":
        bends = int(round(parameters.get("b", 0)))
        line = (f"X{name} {' '.join(nets)} rppd w={length(parameters['w'] / MICRO)} "
                f"l={length(parameters['l'] / MICRO)} b={bends}")
        if bends:
            line += f" ps={length(parameters['ps'] / MICRO)}"
        return line
    if device.model == "cap_cmim":
        return (f"X{name} {' '.join(nets)} cap_cmim w={length(parameters['w'] / MICRO)} "
                f"l={length(parameters['l'] / MICRO)}")
    raise WriterError(f"no line for device model {device.model}")


def write_netlist(path, source, cell, ports, device_lines, capacitors, ground="gnd"):
    """Write the extracted cell; capacitors is a list of (net, farads) to ground."""
    lines = [f"* {cell}, generated by cestune extract from {source}; do not edit",
             f".subckt {cell} {' '.join(ports)}", ""]
    lines += device_lines
    if capacitors:
        lines += ["", "* wiring capacitance to the substrate"]
        for index, (net, farads) in enumerate(capacitors, 1):
            lines.append(f"Cw{index} {net} {ground} {farads:.4e}")
    lines += ["", f".ends {cell}", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))
