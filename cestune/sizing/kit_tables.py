"""The kit characterisation tables that the sizing reads, each stamped with what it was built from.

A table's stamp is the sha256 of the kit model files that its decks read, of its generator's own sources and of
the corners that it ran. A table whose stamp differs from the one that the kit and the sources give now is
stale. A missing kit file or source stops the check, because a table cannot be judged fresh without it.
"""

import argparse
import hashlib
import pathlib
import re
import sys
from dataclasses import dataclass

from cestune import corners
from cestune.sizing import bias, bias_check, characterise, varactor

ROOT = pathlib.Path(__file__).resolve().parents[2]
STAMP = re.compile(r", stamp ([0-9a-f]{64})$")


class StampError(RuntimeError):
    pass


@dataclass(frozen=True)
class Generator:
    """One table: its file, the kind of kit section its decks read, its sources and how it is run and written."""

    name: str
    table: pathlib.Path
    kind: str
    sources: tuple
    characterise: object
    write: object
    folder: str

    def runs(self):
        """(corner, library file, section, temperature) of every corner that the table holds."""
        return [(corner.name, *corner.library(self.kind), corner.temp) for corner in corners.table().values()]


GENERATORS = {generator.name: generator for generator in (
    Generator("npn13g2", characterise.TABLE, "hbt", ("cestune/sizing/characterise.py",),
              characterise.characterise, characterise.write, "build/scratch_sizing/characterise"),
    Generator("varactor", varactor.TABLE, "mos", ("cestune/sizing/varactor.py", "cestune/sizing/characterise.py"),
              varactor.characterise_all, varactor.write, "build/scratch_tanks/varactor"),
    Generator("pmos_vsg", bias.PMOS_TABLE, "mos",
              ("cestune/sizing/bias_check.py", "cestune/sizing/bias.py", "cestune/sizing/characterise.py"),
              bias_check.pmos_rows, bias_check.write_pmos, "build/scratch_bias/characterise"),
)}


def shown(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def section_text(text, section, path):
    """The lines of one .LIB section of a kit library file."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".lib" and len(fields) == 2 and fields[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise StampError(f"{path} has no complete section {section}")


def kit_files(pairs, models):
    """Kit files that the (library file, section) pairs read, each named once, in the order that they are read."""
    models = pathlib.Path(models)
    found, visited = [], set()

    def visit(name, section):
        if (name, section) in visited:
            return
        visited.add((name, section))
        path = models / name
        if not path.is_file():
            raise StampError(f"the kit has no {path}")
        if name not in found:
            found.append(name)
        text = path.read_text(errors="replace")
        body = text.splitlines() if section is None else section_text(text, section, path)
        for line in body:
            fields = [field.strip("'\"") for field in line.split()]
            keyword = fields[0].lower() if fields else ""
            if keyword in (".include", ".inc") and len(fields) >= 2:
                visit(fields[1], None)
            elif keyword == ".lib" and len(fields) >= 3:
                visit(fields[1], fields[2])

    for name, section in pairs:
        visit(name, section)
    return found


def kit_models():
    return characterise.kit_ngspice() / "models"


def stamp(generator, models=None):
    """The sha256 over the kit files, the sources and the corners of one table, as its generator line records it."""
    models = kit_models() if models is None else pathlib.Path(models)
    runs = generator.runs()
    lines = [f"kit {name} {digest(models / name)}"
             for name in kit_files([(library, section) for _, library, section, _ in runs], models)]
    for source in generator.sources:
        path = ROOT / source
        if not path.is_file():
            raise StampError(f"{source}, a source of the {generator.name} table, is missing")
        lines.append(f"source {source} {digest(path)}")
    lines += [f"corner {name} {section} {temperature:g}" for name, _, section, temperature in runs]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def recorded(path):
    """The stamp in a table's generator line; raises where the table or its stamp is missing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StampError(f"{shown(path)} is missing")
    with open(path, errors="replace") as handle:
        first = handle.readline().rstrip("\n")
    match = STAMP.search(first)
    if not first.startswith("# generated by") or match is None:
        raise StampError(f"{shown(path)} has no stamp in its generator line")
    return match.group(1)


def staleness(generator, models=None, table=None):
    """None for a fresh table, or why it is stale; raises StampError where a kit file or a source is missing."""
    table = generator.table if table is None else pathlib.Path(table)
    expected = stamp(generator, models)
    try:
        found = recorded(table)
    except StampError as error:
        return str(error)
    if found != expected:
        return f"{shown(table)} was built from another kit, generator or table of corners"
    return None


def rebuild(generator, folder=None):
    value = stamp(generator)
    rows = generator.characterise(pathlib.Path(generator.folder if folder is None else folder))
    generator.write(rows, value)


def refresh(generators, rebuild_stale=True, folder=None):
    """The stale tables by name with the reason, every one of them rebuilt unless rebuild_stale is false.

    Every table is judged before any is rebuilt, so that a missing kit file stops the command before a run.
    """
    stale = {}
    for generator in generators:
        reason = staleness(generator)
        if reason is not None:
            stale[generator.name] = reason
    if rebuild_stale:
        for generator in generators:
            if generator.name in stale:
                rebuild(generator, None if folder is None else pathlib.Path(folder) / generator.name)
                print(f"rebuilt {shown(generator.table)}: {stale[generator.name]}", flush=True)
    return stale


PROGRAMS = {None: "python3 -m cestune.sizing.kit_tables", "npn13g2": "python3 -m cestune.sizing.characterise",
            "varactor": "python3 -m cestune.sizing.varactor",
            "pmos_vsg": "python3 -m cestune.sizing.bias_check characterise"}


def main(argv=None, default=None):
    """With default, the command of that table's own module; without, only --if-stale and --check."""
    prog = PROGRAMS[default]
    if default is None:
        parser = argparse.ArgumentParser(prog=prog, description="Judge every kit table by its stamp.")
    else:
        parser = argparse.ArgumentParser(prog=prog, description=f"Characterise the kit and write "
                                         f"{shown(GENERATORS[default].table)}, or judge every kit table by its stamp.")
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder")
    mode = parser.add_mutually_exclusive_group(required=default is None)
    mode.add_argument("--if-stale", action="store_true",
                      help="rebuild every kit table whose stamp is stale and leave the fresh ones untouched")
    mode.add_argument("--check", action="store_true",
                      help="name every stale kit table and exit with status 1 if there is one")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if not (args.if_stale or args.check):
            generator = GENERATORS[default]
            rebuild(generator, args.folder)
            print(f"wrote {shown(generator.table)}")
            return 0
        stale = refresh(list(GENERATORS.values()), rebuild_stale=args.if_stale, folder=args.folder)
    except (StampError, RuntimeError, corners.CornerError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    if args.check:
        for name, reason in stale.items():
            print(f"stale {name}: {reason}")
        return 1 if stale else 0
    if not stale:
        print("every kit table is fresh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
