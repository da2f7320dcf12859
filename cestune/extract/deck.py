import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass, field

GEOMETRY_SCRIPT = pathlib.Path(__file__).with_name("netgeometry.lvs")
FINISHED = "LVS Total Run time"

# terminal count of every device that the kit's deck writes for this cell
TERMINALS = {
    "npn13G2": 4,
    "rppd": 3,
    "cap_cmim": 2,
    "inductor": 3,
    "ptap1": 2,
    "ntap1": 2,
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    parameters: dict


@dataclass
class DeckNetlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        names = list(self.ports)
        for device in self.devices:
            names += [net for net in device.nets if net not in names]
        return names


@dataclass
class DeckRun:
    netlist: pathlib.Path
    geometry: pathlib.Path
    log: pathlib.Path


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's LVS deck can't be found")
    deck = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"
    if not deck.is_file():
        raise DeckError(f"the kit's LVS deck is missing: {deck}")
    return deck


def run_deck(gds, topcell, folder, klayout="klayout"):
    """Extract devices, nets and net shapes of topcell with the kit's KLayout LVS deck."""
    gds = pathlib.Path(gds)
    folder = pathlib.Path(folder)
    if not gds.is_file():
        raise DeckError(f"no layout at {gds}")
    program = shutil.which(klayout)
    if program is None:
        raise DeckError(f"{klayout} is not on PATH")
    deck = kit_deck()
    folder.mkdir(parents=True, exist_ok=True)

    # the deck resolves its own includes, so the wrapper only names the two files
    wrapper = folder / "extract.lvs"
    wrapper.write_text(f"# %include {deck}\n# %include {GEOMETRY_SCRIPT.resolve()}\n")
    result = DeckRun(folder / f"{topcell}.cir", folder / f"{topcell}.geometry", folder / "deck.log")
    for stale in (result.netlist, result.geometry):
        stale.unlink(missing_ok=True)

    command = [
        program, "-b", "-r", str(wrapper.resolve()),
        "-rd", f"input={gds.resolve()}",
        "-rd", f"topcell={topcell}",
        "-rd", f"target_netlist={result.netlist.resolve()}",
        "-rd", f"report={(folder / f'{topcell}.lvsdb').resolve()}",
        "-rd", f"log={(folder / 'deck_internal.log').resolve()}",
        "-rd", "run_mode=flat",
        "-rd", "net_only=true",
        "-rd", "no_simplify=true",
        "-rd", "top_lvl_pins=true",
        "-rd", f"geometry={result.geometry.resolve()}",
    ]
    process = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = process.stdout + process.stderr
    result.log.write_text(output)

    tail = "\n".join(output.strip().splitlines()[-5:])
    if process.returncode != 0:
        raise DeckError(f"the LVS deck ended with exit code {process.returncode} (log {result.log}):\n{tail}")
    if FINISHED not in output:
        raise DeckError(f"the LVS deck stopped before its end (log {result.log}):\n{tail}")
    if not result.netlist.is_file():
        raise DeckError(f"the LVS deck wrote no netlist at {result.netlist}")
    if not result.geometry.is_file():
        raise DeckError(f"the LVS deck wrote no net shapes at {result.geometry}")
    return result


def parse_value(text):
    match = NUMBER.match(text)
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def unescape(name):
    return name.replace("\\", "")


def logical_lines(text):
    """Yield (line number, line) with continuation lines joined and comments dropped."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def read_netlist(path):
    """Read the flat netlist that the kit's deck writes for one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no deck netlist at {path}")
    netlist = None
    ended = False
    for number, line in logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{path}:{number}: a second .SUBCKT in a flat netlist")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            netlist = DeckNetlist(tokens[1], [unescape(token) for token in tokens[2:]])
        elif keyword == ".ends":
            if netlist is None or ended:
                raise NetlistError(f"{path}:{number}: .ENDS without its .SUBCKT")
            ended = True
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: unexpected control line {tokens[0]}")
        else:
            if netlist is None or ended:
                raise NetlistError(f"{path}:{number}: device outside the .SUBCKT: {line}")
            netlist.devices.append(parse_device(tokens, f"{path}:{number}"))
    if netlist is None:
        raise NetlistError(f"{path}: no .SUBCKT, so the deck extracted no circuit")
    if not ended:
        raise NetlistError(f"{path}: the .SUBCKT {netlist.cell} has no .ENDS")
    return netlist


def parse_device(tokens, place):
    positional = [token for token in tokens[1:] if "=" not in token]
    assignments = [token for token in tokens[1:] if "=" in token]
    if not positional:
        raise NetlistError(f"{place}: no model on the line")
    if tokens[1:len(positional) + 1] != positional:
        raise NetlistError(f"{place}: parameters before the model: {' '.join(tokens)}")
    model = positional[-1]
    nets = tuple(unescape(token) for token in positional[:-1])
    if model not in TERMINALS:
        raise NetlistError(f"{place}: device model {model} is not handled")
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"{place}: {model} needs {TERMINALS[model]} terminals, the line has {len(nets)}")
    parameters = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        if not key or not value:
            raise NetlistError(f"{place}: garbled parameter {assignment!r}")
        try:
            parameters[key] = parse_value(value)
        except NetlistError as error:
            raise NetlistError(f"{place}: parameter {key}: {error}") from None
    return Device(unescape(tokens[0]), model, nets, parameters)
