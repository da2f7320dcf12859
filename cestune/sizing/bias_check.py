"""Kit-model operating points of the bias chain, and the terminal voltages of its sg13_lv devices.

Run as ``python3 -m cestune.sizing.bias_check characterise [folder]`` to write the PMOS table that bias.py
reads, or ``python3 -m cestune.sizing.bias_check [build]`` for the operating points of the sized chain.
"""

import itertools
import json
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import jinja2

from cestune import corners
from cestune.sizing import bias as bias_design
from cestune.sizing import characterise, passives
from cestune.spice_format import micron

TEMPLATES = pathlib.Path(__file__).resolve().parent.parent / "netlist" / "templates"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = ["iref", "vbias", "vcc", "gnd", "nf_code[3]", "nf_code[2]", "nf_code[1]", "nf_code[0]", "gain_code[3]",
         "gain_code[2]", "gain_code[1]", "gain_code[0]", "ibias1", "ibias2"]
TERMINAL_LIMIT_V = 1.32

CHARACTERISE_UA = (0.3, 1.0, 3.0, 6.0, 10.0, 20.0)


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mirror:
    """A stand-in stage for the operating point: reference, RF group, matched feed and emitter resistors.

    The RF collectors sit on a voltage source at collector_v, which takes the place of the cascode device.
    """

    ibias: str
    instances: int
    nx: int
    feed: dict
    feed_ref: dict
    emitter_ohm: float = 0.0
    emitter_ref_ohm: float = 0.0
    collector_v: float = 0.6

    @property
    def ratio(self):
        return self.instances * self.nx

    def law(self, corner):
        """The mirror as stage_current takes it, with the feed resistors at the corner's sheet resistance."""
        sheet = passives.rppd_sheet_ohm(corner)
        return {"ratio": self.ratio,
                "feed_ohm": passives.rppd_resistance(self.feed["w_um"], self.feed["l_um"], sheet),
                "feed_ref_ohm": passives.rppd_resistance(self.feed_ref["w_um"], self.feed_ref["l_um"], sheet),
                "emitter_ohm": self.emitter_ohm, "emitter_ref_ohm": self.emitter_ref_ohm}


def render(bias, source="bias_check"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("bias.spice.j2").render(block=bias, source=source, micron=micron)


def mos_terminals(subcircuit, instance="xbias", connections=None):
    """Terminal nodes (d, g, s, b) of every sg13_lv device of a rendered subcircuit, as ngspice names them.

    Ports are replaced by the nodes of connections, and every inner node becomes instance.node.
    """
    lines = [line for line in subcircuit.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise CheckError("the text holds no single .subckt")
    ports = header[0].split()[2:]
    connections = dict(zip(ports, ports if connections is None else connections))
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if nodes and nodes[-1] in MOS_MODELS:
            if len(nodes) != 5:
                raise CheckError(f"{fields[0]} has {len(nodes) - 1} terminals, not 4")
            devices[fields[0].lower()] = tuple(connections.get(node, f"{instance}.{node}").lower()
                                               for node in nodes[:4])
    if not devices:
        raise CheckError("the subcircuit holds no sg13_lv device")
    return devices


VOLTAGE = re.compile(r"^\s*v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def node_voltages(output):
    """Node voltages from ngspice's "v(node) = value" lines; a value that is no number raises."""
    found = {}
    for match in VOLTAGE.finditer(output):
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"v({match.group(1)}) reads {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"v({match.group(1)}) is {value}")
        found[match.group(1).lower()] = value
    if not found:
        raise CheckError("ngspice printed no node voltage")
    return found


def terminal_stress(voltages, terminals):
    """Largest voltage between any two terminals of every device, with the pair: {device: (volts, (a, b))}."""
    stress = {}
    for device, nodes in terminals.items():
        values = []
        for node in nodes:
            if node in ("0", "gnd"):
                values.append(0.0)
            elif node in voltages:
                values.append(voltages[node])
            else:
                raise CheckError(f"no voltage of {node}, a terminal of {device}")
        pairs = [(abs(values[i] - values[j]), (nodes[i], nodes[j]))
                 for i, j in itertools.combinations(range(len(nodes)), 2)]
        stress[device] = max(pairs)
    return stress


def worst_stress(stress, limit=TERMINAL_LIMIT_V):
    """The device with the largest terminal voltage; raises if it exceeds limit."""
    if not stress:
        raise CheckError("no device to judge")
    device = max(stress, key=lambda name: stress[name][0])
    volts, pair = stress[device]
    if volts > limit:
        raise CheckError(f"{device} sees {volts:.4f} V between {pair[0]} and {pair[1]}, above {limit} V")
    return device, volts, pair


def bias_supply(bias, corner):
    supply = bias["supply"]
    return (bias_design.corner_supply(bias, corner),
            corners.by_bias_step(corner, supply["vbias_min_v"], supply["vbias_v"], supply["vbias_max_v"]))


def deck(bias, corner, stage_codes, mirrors=(), iref=True, subcircuit="bias.spice"):
    """Operating point of the bias subcircuit with its code bits, iref and the stand-in stages."""
    setting = corners.get(corner)
    vcc, vbias = bias_supply(bias, corner)
    lines = [f"bias chain operating point at {corner}"]
    lines += [f".lib {library} {section}" for library, section in map(setting.library, ("mos", "hbt", "res"))]
    lines += [
        f".include {subcircuit}",
        f".temp {setting.temp}",
        f"vsupply vcc 0 {vcc}",
        f"vbiasrail vbias 0 {vbias}",
    ]
    if iref:
        lines.append("iiref iref 0 10u")
    nodes = []
    for name, code in zip(("nf", "gain"), stage_codes):
        for bit in reversed(range(bias_design.BITS)):
            node = f"{name}{bit}"
            level = vbias if (code >> bit) & 1 else 0
            lines.append(f"v{node} {node} 0 {level}")
            nodes.append(node)
    lines.append(f"xbias iref vbias vcc 0 {' '.join(nodes)} ibias1 ibias2 bias")
    for k, mirror in enumerate(mirrors, start=1):
        feed = f"w={micron(mirror.feed['w_um'])} l={micron(mirror.feed['l_um'])} b=0 ps=0.18u"
        feed_ref = f"w={micron(mirror.feed_ref['w_um'])} l={micron(mirror.feed_ref['l_um'])} b=0 ps=0.18u"
        lines += [
            f"vreference{k} {mirror.ibias} ref{k} 0",
            f"xqref{k} ref{k} bref{k} eref{k} 0 npn13G2 Nx=1",
            f"xrbref{k} ref{k} bref{k} 0 rppd {feed_ref}",
            f"xrb{k} ref{k} b{k} 0 rppd {feed}",
            f"reref{k} eref{k} 0 {max(mirror.emitter_ref_ohm, 1e-3)}",
            f"re{k} e{k} 0 {max(mirror.emitter_ohm, 1e-3)}",
            f"vcollector{k} c{k} 0 {mirror.collector_v}",
        ]
        lines += [f"xq{k}_{i} c{k} b{k} e{k} 0 npn13G2 Nx={mirror.nx}" for i in range(mirror.instances)]
    lines += [".control", "op"]
    names = []
    for k in range(1, len(mirrors) + 1):
        lines += [f"let ic{k}_ma = -i(vcollector{k}) * 1e3", f"let iref{k}_ma = i(vreference{k}) * 1e3"]
        names += [f"ic{k}_ma", f"iref{k}_ma"]
    lines += ["let irail_ma = -i(vsupply) * 1e3", "let ibiasrail_ma = -i(vbiasrail) * 1e3"]
    lines += [f"print {' '.join(names)} irail_ma ibiasrail_ma"]
    return lines


def operating_point(bias, corner, stage_codes, folder, mirrors=(), iref=True, name=None):
    """Run one operating point; returns the printed figures, the node voltages and the terminal stress."""
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    subcircuit = render(bias)
    (folder / "bias.spice").write_text(subcircuit)
    terminals = mos_terminals(subcircuit, "xbias", ["iref", "vbias", "vcc", "0"]
                              + [f"{stage}{bit}" for stage in ("nf", "gain") for bit in (3, 2, 1, 0)]
                              + ["ibias1", "ibias2"])
    probes = sorted({node for nodes in terminals.values() for node in nodes if node != "0"})
    lines = deck(bias, corner, stage_codes, mirrors, iref)
    lines += [f"print {' '.join(f'v({node})' for node in probes[k:k + 8])}" for k in range(0, len(probes), 8)]
    lines += [".endc", ".end", ""]
    name = name or f"bias_{corner}_{stage_codes[0]}_{stage_codes[1]}{'' if iref else '_noiref'}"
    output = characterise.run_deck(folder, name, "\n".join(lines))
    figures = characterise.values(output)
    voltages = node_voltages(output)
    return figures, voltages, terminal_stress(voltages, terminals)


def pmos_deck(corner):
    setting = corners.get(corner)
    library, section = setting.library("mos")
    device = bias_design.MIRROR_PMOS
    lines = [f"sg13_lv_pmos finger at {corner}", f".lib {library} {section}", f".temp {setting.temp}",
             "vsource s 0 1.5"]
    for k, current in enumerate(CHARACTERISE_UA):
        lines += [f"i{k} d{k} 0 {current}u",
                  f"xp{k} d{k} d{k} s s sg13_lv_pmos w={device['w_um']:g}u l={device['l_um']:g}u ng=1 m=1"]
    lines += [".control", "op"]
    lines += [f"let vsg_{k} = 1.5 - v(d{k})" for k in range(len(CHARACTERISE_UA))]
    lines += [f"print {' '.join(f'vsg_{k}' for k in range(len(CHARACTERISE_UA)))}", ".endc", ".end", ""]
    return "\n".join(lines)


def characterise_pmos(folder):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    table = {}
    for corner in corners.names():
        found = characterise.values(characterise.run_deck(folder, f"pmos_{corner}", pmos_deck(corner)))
        try:
            table[corner] = tuple((current, round(found[f"vsg_{k}"], 4)) for k, current in enumerate(CHARACTERISE_UA))
        except KeyError as missing:
            raise CheckError(f"{corner}: ngspice printed no {missing}") from None
    return table


def pmos_rows(folder):
    return [[corner, corners.get(corner).temp, current, voltage]
            for corner, pairs in characterise_pmos(folder).items() for current, voltage in pairs]


def write_pmos(rows, stamp, path=bias_design.PMOS_TABLE):
    characterise.write_table(path, "python3 -m cestune.sizing.bias_check characterise "
                             "(cestune/sizing/bias_check.py), ngspice op runs of one MIRROR_PMOS finger of "
                             "cestune/sizing/bias.py with the kit's sg13_lv_pmos models",
                             bias_design.PMOS_COLUMNS, rows, stamp)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "characterise":
        from cestune.sizing import kit_tables

        return kit_tables.main(argv[1:], default="pmos_vsg")
    build = pathlib.Path(argv[0] if argv else "build")
    sizing = json.loads((build / "sizing" / "sizing.json").read_text())
    bias = sizing["bias"]
    folder = build / "scratch_bias" / "check"
    for corner in corners.names():
        for codes, iref in (((15, 15), True), ((0, 0), True), ((15, 15), False)):
            figures, _, stress = operating_point(bias, corner, codes, folder, iref=iref)
            device, volts, pair = worst_stress(stress, limit=math.inf)
            print(f"{corner} codes {codes} iref {'on' if iref else 'off'}: rail {figures['irail_ma']:.4f} mA, "
                  f"worst {device} {volts:.4f} V ({pair[0]} to {pair[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
