"""Schematic of the whole lna: stage one from the lna_input devices and the blocks of the other templates."""

import re
from dataclasses import dataclass

import jinja2

from cestune import netlist, spice_format


def bus(name, width):
    return [f"{name}[{bit}]" for bit in reversed(range(width))]


PORTS = ["rfin", "rfout", "vcc", "vbias", "gnd", "iref", *bus("nf_code", 4), *bus("gain_code", 4),
         *bus("tank1_code", 5), *bus("tank2_code", 5), *bus("cex_code", 2)]


@dataclass(frozen=True)
class Block:
    name: str
    template: str
    ports: tuple


BLOCKS = (
    Block("bias", "bias.spice.j2",
          ("iref", "vbias", "vcc", "gnd", *bus("nf_code", 4), *bus("gain_code", 4), "ibias1", "ibias2")),
    Block("tank_one", "tank.spice.j2", ("t", "vcc", "gnd", *bus("code", 5))),
    Block("tank_two", "tank.spice.j2", ("t", "vcc", "gnd", *bus("code", 5))),
    Block("output_match", "output_match.spice.j2", ("t2", "rfout", "gnd")),
    Block("stage_two", "stage_two.spice.j2", ("t1", "t2", "b2", "ibias2", "vcc", "gnd")),
    Block("cex_bank", "cex_bank.spice.j2", ("b1", "e1", "gnd", *bus("cex_code", 2))),
)

# the kit's devices and the project's spiral, which are the only subcircuits that lna may call without defining them
KIT_SUBCIRCUITS = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "inductor2"}


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """Every .subckt of text by name: (ports, body lines without comments, whole text of the definition)."""
    found = {}
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        fields = lines[k].split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"a .subckt line without a name: {lines[k]!r}")
            name = fields[1]
            ports = tuple(field for field in fields[2:] if "=" not in field)
            start = k
            body = []
            k += 1
            while k < len(lines) and not lines[k].lower().startswith(".ends"):
                if lines[k].lower().startswith(".subckt"):
                    raise NetlistError(f"subcircuit {name} holds a nested .subckt")
                if lines[k].strip() and not lines[k].lstrip().startswith("*"):
                    body.append(lines[k])
                k += 1
            if k == len(lines):
                raise NetlistError(f"subcircuit {name} has no .ends")
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = (ports, body, "\n".join(lines[start:k + 1]))
        k += 1
    return found


def instance(line):
    """Name, nodes, model and parameters of an X line."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    if len(positional) < 2:
        raise NetlistError(f"not an instance: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def check(text):
    """Raise unless lna is whole: its ports in order, only kit devices and own subcircuits, no m= on the latter."""
    definitions = subcircuits(text)
    if "lna" not in definitions:
        raise NetlistError("no .subckt lna")
    if list(definitions["lna"][0]) != PORTS:
        raise NetlistError(f"lna has the ports {' '.join(definitions['lna'][0])}, not {' '.join(PORTS)}")
    own = set(definitions)

    def walk(name, trail):
        if name in trail:
            raise NetlistError(f"subcircuit {name} instantiates itself through {' '.join(trail)}")
        for line in definitions[name][1]:
            if line.lstrip().startswith("+"):
                raise NetlistError(f"{name}: continuation lines are not written: {line!r}")
            if line.lstrip().startswith("."):
                raise NetlistError(f"{name}: a control line inside a block: {line!r}")
            if not line.lstrip()[0] in "xX":
                raise NetlistError(f"{name}: {line.split()[0]} is an ideal element, only kit devices may be used")
            label, nodes, model, parameters = instance(line)
            if model in own:
                if "m" in parameters:
                    raise NetlistError(f"{name}: {label} puts m= on the own subcircuit {model}")
                if len(nodes) != len(definitions[model][0]):
                    raise NetlistError(f"{name}: {label} has {len(nodes)} nodes, {model} has "
                                       f"{len(definitions[model][0])} ports")
                walk(model, trail + (name,))
            elif model not in KIT_SUBCIRCUITS:
                raise NetlistError(f"{name}: {label} calls {model}, which is neither a kit device nor defined here")

    walk("lna", ())
    return definitions


def block_context(document, block, source):
    return {**document, "sizing": document, "name": block.name, "block": document[block.name], "source": source,
            "micron": spice_format.micron, "emitter": netlist.EMITTER, "inductor_terminals": netlist.INDUCTOR_TERMINALS}


def render_block(environment, document, block, source):
    try:
        text = environment.get_template(block.template).render(**block_context(document, block, source))
    except jinja2.TemplateNotFound:
        return None
    except (jinja2.UndefinedError, KeyError, TypeError, ValueError) as error:
        raise netlist.SizingError(f"{block.template} for {block.name}: {error}") from error
    definitions = subcircuits(text)
    if block.name not in definitions:
        raise NetlistError(f"{block.template} defines no .subckt {block.name}")
    if definitions[block.name][0] != block.ports:
        raise NetlistError(f"{block.name} has the ports {' '.join(definitions[block.name][0])}, "
                           f"not {' '.join(block.ports)}")
    return definitions


def stage_one_devices(document):
    """The lna_input devices, with the fixed part of the Cex bank in place of Cex where the bank is sized."""
    devices = netlist.devices(document["input"])
    bank = document.get("cex_bank")
    if isinstance(bank, dict) and isinstance(bank.get("fixed"), dict):
        devices["cex"] = {"w": spice_format.micron(netlist.checked_number(bank, "fixed", "w_um")),
                          "l": spice_format.micron(netlist.checked_number(bank, "fixed", "l_um"))}
    stage_two = document.get("stage_two")
    if isinstance(stage_two, dict) and isinstance(stage_two.get("cref"), dict):
        devices["cref"] = {"w": spice_format.micron(netlist.checked_number(stage_two, "cref", "w_um")),
                           "l": spice_format.micron(netlist.checked_number(stage_two, "cref", "l_um")),
                           "count": netlist.repeats(stage_two["cref"])}
    return devices


def render(document, source="build/sizing/sizing.json", templates=()):
    """Text of lna.spice and the names of the blocks left out, whose template or sizing is not there yet.

    templates are folders searched ahead of the package's own, for stand-in blocks in the tests.
    """
    environment = netlist.environment(templates)
    definitions = {}
    present = []
    absent = []
    for block in BLOCKS:
        if block.name not in document:
            absent.append(block.name)
            continue
        found = render_block(environment, document, block, source)
        if found is None:
            absent.append(block.name)
            continue
        present.append(block.name)
        for name, definition in found.items():
            if name in definitions and definitions[name][2] != definition[2]:
                raise NetlistError(f"subcircuit {name} is defined differently by two templates")
            if name in KIT_SUBCIRCUITS or name in ("lna", "stage_one"):
                raise NetlistError(f"{block.template} redefines {name}")
            definitions.setdefault(name, definition)

    text = environment.get_template("lna.spice.j2").render(
        source=source,
        blocks=[definition[2] for definition in definitions.values()],
        present=present,
        ports=PORTS,
        bus=lambda name, width: " ".join(bus(name, width)),
        emitter=netlist.EMITTER,
        inductor_terminals=netlist.INDUCTOR_TERMINALS,
        **stage_one_devices(document),
    )
    text = re.sub(r"\n{3,}", "\n\n", text)
    check(text)
    return text, absent
