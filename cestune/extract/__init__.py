import math
import pathlib
import shutil
import sys

from cestune import files
from cestune.extract import deck, wiring, writer

CELL = "lna_input"
GROUND = "gnd"
INDUCTOR_LIBRARY = pathlib.Path(__file__).resolve().parent.parent / "spice" / "inductor2.lib"
PREFIX = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C", "inductor": "L"}


def run(build):
    build = pathlib.Path(build)
    extract(
        gds=build / "gds" / f"{CELL}.gds",
        schematic=build / "netlist" / f"{CELL}.spice",
        output=build / "extracted" / f"{CELL}.spice",
        folder=build / "extract",
    )


def extract(gds, schematic, output, folder, cell=CELL, spirals=None):
    """Write the extracted netlist of cell; spirals overrides the reading of the drawn spirals."""
    gds, output = pathlib.Path(gds), pathlib.Path(output)
    ports = writer.read_ports(schematic, cell)
    if GROUND not in ports:
        raise writer.WriterError(f"the schematic's ports of {cell} have no {GROUND}")
    deck.kit_deck()
    if shutil.which("klayout") is None:
        raise deck.DeckError("klayout is not on PATH")

    # Once the deck starts, a failed run must not leave the previous netlist behind for sign-off to judge. A
    # missing schematic or kit stops before this and leaves it as it was.
    output.unlink(missing_ok=True)
    result = deck.run_deck(gds, cell, folder)
    netlist = deck.read_netlist(result.netlist)
    geometry = wiring.read_geometry(result.geometry)
    if netlist.cell != cell or geometry.cell != cell:
        raise deck.DeckError(f"the deck extracted {netlist.cell}, not {cell}")
    names = writer.NetNames(netlist, ports)

    inductors = [device for device in netlist.devices if device.model == "inductor"]
    if spirals is None and inductors:
        spirals = read_spirals(gds, cell)
    paired = pair_spirals(inductors, spirals or [], geometry)
    terminals = writer.subcircuit_terminals(INDUCTOR_LIBRARY, "inductor2") if inductors else 3

    lines = []
    counters = {}
    ordered = sorted(netlist.devices, key=lambda device: (device.model, [names[net] for net in device.nets]))
    for device in ordered:
        if device.model in writer.TIES:
            continue
        prefix = PREFIX[device.model]
        counters[prefix] = counters.get(prefix, 0) + 1
        name = f"{prefix}{counters[prefix]}"
        if device.model == "inductor":
            nets = [names[net] for net in writer.spiral_ends(device.nets)]
            lines.append(writer.inductor_line(name, nets, paired[device.name], terminals))
        else:
            lines.append(writer.device_line(name, device, [names[net] for net in device.nets]))

    capacitors = wiring_capacitors(geometry, names)
    output.parent.mkdir(parents=True, exist_ok=True)
    with files.replacing(output) as temporary:
        writer.write_netlist(temporary, gds.as_posix(), cell, ports, lines, capacitors, GROUND)
    total = sum(farads for _, farads in capacitors)
    print(f"cestune extract: {len(lines)} devices, {len(capacitors)} wiring capacitors, "
          f"{total * 1e15:.1f} fF, into {output}", file=sys.stderr)
    return output


def wiring_capacitors(geometry, names):
    """(net, farads) of every written net but ground, in name order."""
    by_alias = {}
    for net in names.name:
        by_alias[frozenset(writer.aliases(net))] = net
    totals = {}
    for net, shapes in geometry.nets.items():
        if not shapes:
            continue
        deck_net = by_alias.get(frozenset(writer.aliases(net)))
        farads = wiring.net_capacitance(shapes)
        if deck_net is None:
            print(f"cestune extract: metal of net {net} ({farads * 1e15:.2f} fF) touches no device or port; "
                  f"left out", file=sys.stderr)
            continue
        written = names[deck_net]
        totals[written] = totals.get(written, 0.0) + farads
    totals.pop(GROUND, None)
    return [(net, totals[net]) for net in sorted(totals) if totals[net] > 0]


def read_spirals(gds, cell):
    from cestune.extract import spiral_reader

    return spiral_reader.read_spirals(gds, cell)


def pair_spirals(inductors, spirals, geometry):
    """Give every extracted inductor the drawn spiral whose marker lies nearest to it."""
    if len(spirals) < len(inductors):
        raise writer.WriterError(f"{len(inductors)} inductors extracted, {len(spirals)} spirals read")
    if len(spirals) > len(inductors):
        print(f"cestune extract: {len(spirals)} spirals drawn, but the deck extracted {len(inductors)} inductors",
              file=sys.stderr)
    paired = {}
    free = list(spirals)
    for device in inductors:
        position = geometry_position(device, geometry)
        best = min(free, key=lambda spiral: spiral_distance(spiral, position))
        free.remove(best)
        paired[device.name] = best
    return paired


def geometry_position(device, geometry):
    key = device.name[device.name.find("$"):] if "$" in device.name else device.name
    if key not in geometry.devices:
        return None
    _, x, y = geometry.devices[key]
    return x, y


def spiral_distance(spiral, position):
    box = getattr(spiral, "marker_box", None)
    if position is None or box is None:
        return 0.0
    (left, bottom), (right, top) = box
    return math.dist(((left + right) / 2, (bottom + top) / 2), position)
