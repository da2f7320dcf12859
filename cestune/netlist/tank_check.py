"""Checks of the rendered tank subcircuits against the tank sizing: the decoupling of each bit's code line,
and the resonance of an ngspice .ac deck beside the model's (`python3 -m cestune.netlist.tank_check [BUILD]`).
"""

import json
import math
import pathlib
import sys

from cestune import corners, netlist, spice_format
from cestune.netlist import lna
from cestune.sizing import characterise, output_match, passives, tank_model, tanks
from cestune.sizing import request as request_reader

INDUCTOR_LIBRARY = pathlib.Path(__file__).resolve().parents[1] / "spice" / "inductor2.lib"


def render(tank, name=None, source="cestune.netlist.tank_check"):
    """The tank's subcircuit from the netlist template."""
    name = name or tank["name"]
    template = netlist.environment(()).get_template("tank.spice.j2")
    return template.render(name=name, block=tank, source=source, micron=spice_format.micron)


def _micron(value):
    if not value.lower().endswith("u"):
        raise ValueError(f"{value!r} is not a length in um")
    number = float(value[:-1])
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{value!r} is not a positive length")
    return number


def decoupling_misses(tank, text):
    """What the tank's subcircuit in text lacks on the code line of each bit.

    The source, drain and n-well of every varactor of a bit must sit on one node apart from the port
    code[i]. That node needs cap_cmim to gnd of at least ten times the bit's largest varactor capacitance
    (its device count times c_on_max_pf of the unit), in pieces of COUPLING_LARGEST_PF or less, and one rppd
    of FEED_MINIMUM_OHM or more from code[i]. Nothing else may touch code[i]. An empty list means every bit
    passes.
    """
    name = tank.get("name")
    try:
        unit_pf = float(tank["unit"]["c_on_max_pf"])
    except (KeyError, TypeError, ValueError):
        raise tank_model.TankError(f"tank entry {name!r} gives no c_on_max_pf of its unit") from None
    if not math.isfinite(unit_pf) or unit_pf <= 0:
        raise tank_model.TankError(f"tank entry {name!r} has the unit capacitance {unit_pf!r} pF")
    try:
        definitions = lna.subcircuits(text)
        if name not in definitions:
            raise tank_model.TankError(f"no .subckt {name} to check")
        instances = [lna.instance(line) for line in definitions[name][1]]
    except lna.NetlistError as error:
        raise tank_model.TankError(f"{name}: {error}") from None

    misses = []
    for bit in range(tank_model.BITS):
        port = f"code[{bit}]"
        varactors = [entry for entry in instances if entry[0].startswith(f"XV{bit}_")]
        if not varactors:
            misses.append(f"bit {bit} has no varactor")
            continue
        if any(len(nodes) != 4 for _, nodes, _, _ in varactors):
            raise tank_model.TankError(f"{name}: a varactor of bit {bit} has not four terminals")
        wells = {node for _, nodes, _, _ in varactors for node in (nodes[0], nodes[2], nodes[3])}
        if len(wells) != 1:
            misses.append(f"bit {bit} has its varactors on the nodes {' '.join(sorted(wells))}")
            continue
        well = wells.pop()
        if well == port:
            misses.append(f"bit {bit} has its varactors on the port {port}")
            continue

        pieces = []
        for label, nodes, model, parameters in instances:
            if model == "cap_cmim" and sorted(nodes) == sorted([well, "gnd"]):
                try:
                    w_um, l_um = _micron(parameters["w"]), _micron(parameters["l"])
                except (KeyError, ValueError) as error:
                    raise tank_model.TankError(f"{label} has no readable w and l ({error})") from None
                pieces.append(passives.cmim_capacitance(w_um, l_um) * 1e12)
        required = tanks.COUPLING_RATIO * len(varactors) * unit_pf
        if sum(pieces) < required:
            misses.append(f"bit {bit} has {sum(pieces):.4f} pF of decoupling at {well}, below {required:.4f} pF")
        if any(piece > tanks.COUPLING_LARGEST_PF for piece in pieces):
            misses.append(f"bit {bit} has a decoupling piece of {max(pieces):.3f} pF, above "
                          f"{tanks.COUPLING_LARGEST_PF:g} pF")

        feeds = [entry for entry in instances if entry[2] == "rppd" and sorted(entry[1][:2]) == sorted([port, well])]
        if len(feeds) != 1:
            misses.append(f"bit {bit} has {len(feeds)} rppd from {port} to {well}, not one")
        else:
            label, _, _, parameters = feeds[0]
            try:
                ohm = passives.rppd_resistance(_micron(parameters["w"]), _micron(parameters["l"]))
            except (KeyError, ValueError) as error:
                raise tank_model.TankError(f"{label} has no readable w and l ({error})") from None
            if ohm < tanks.FEED_MINIMUM_OHM:
                misses.append(f"bit {bit} is fed through {ohm:.0f} ohm, below {tanks.FEED_MINIMUM_OHM:.0f} ohm")
        feed_labels = {entry[0] for entry in feeds}
        others = [label for label, nodes, _, _ in instances if port in nodes and label not in feed_labels]
        if others:
            misses.append(f"{port} also reaches {' '.join(others)}")
    return misses


def spice_deck(tank, request, code, corner="tt", subcircuit=None):
    """An .ac deck that prints the resonance of the rendered tank, with its fixed C and load to vcc."""
    code = tank_model.check_code(code)
    mos, res, cap = (corners.get(corner).section(kind) for kind in ("mos", "res", "cap"))
    vcc, vbias = tank_model.supplies(request, corner)
    temperature = corners.get(corner).temp
    lines = [f"{tank['name']} resonance at code {code}, {corner}",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
             f".include {INDUCTOR_LIBRARY}", f".temp {temperature:g}",
             subcircuit if subcircuit is not None else render(tank),
             f"vcc vcc 0 {vcc:.6g}"]
    for bit in range(tank_model.BITS):
        lines.append(f"vcode{bit} code{bit} 0 {vbias if code >> bit & 1 else 0:.6g}")
    lines.append(f"cfixed t vcc {tank['fixed_pf']:.6g}p")
    if tank.get("load_ohm"):
        lines.append(f"rload t vcc {tank['load_ohm']:.6g}")
    if tank.get("output_match"):
        devices, bleed, values = output_match.as_drawn(tank["output_match"])
        for name, nodes in (("c_top", "t tap"), ("c_bottom", "tap 0"), ("c_series", "tap out")):
            lines.append(f"x{name} {nodes} cap_cmim w={devices[name]['w_um']}u l={devices[name]['l_um']}u")
        lines += [f"xbleed tap 0 0 rppd w={bleed['w_um']}u l={bleed['l_um']}u b=0 ps=0.18u",
                  f"rmatchload out 0 {values['load_ohm']:.6g}"]
    lines += ["idrive 0 t dc 0 ac 1",
              "xtank t vcc 0 " + " ".join(f"code{bit}" for bit in reversed(range(tank_model.BITS)))
              + f" {tank['name']}",
              ".control", "set num_threads=1",
              "ac lin 1201 {:g}g {:g}g".format(*(hz / 1e9 for hz in tank_model.search_span_hz(request))),
              "let reactance = imag(v(t))",
              "meas ac f0 when reactance=0 fall=1", "let f0_ghz = f0 / 1e9", "print f0_ghz", ".endc", ".end", ""]
    return "\n".join(lines)


def spice_resonance_ghz(tank, request, code, folder, corner="tt"):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    name = f"{tank['name']}_code{code}_{corner}"
    found = characterise.values(characterise.run_deck(folder, name, spice_deck(tank, request, code, corner)))
    if "f0_ghz" not in found:
        raise tank_model.TankError(f"ngspice printed no resonance for {name}")
    return found["f0_ghz"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = pathlib.Path(argv[0] if argv else "build")
    document = json.loads((build / "sizing" / "sizing.json").read_text())
    demand = request_reader.read(document.get("request", {}).get("path") if isinstance(document.get("request"), dict)
                                 else None)
    folder = build / "scratch_tanks" / "check"
    for name in ("tank_one", "tank_two"):
        if name not in document:
            print(f"{name}: not in the sizing")
            continue
        tank = document[name]
        for corner in corners.names():
            for code in (0, tank_model.CODES - 1):
                model = tank_model.resonance_hz(tank, demand, code, corner) / 1e9
                spice = spice_resonance_ghz(tank, demand, code, folder, corner)
                print(f"{name} {corner} code {code}: model {model:.4f} GHz, ngspice {spice:.4f} GHz, "
                      f"{100 * (model / spice - 1):+.2f} percent")
    return 0


if __name__ == "__main__":
    sys.exit(main())
