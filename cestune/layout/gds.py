"""The gds of lna_input from the sizing, written into build/gds."""

import pathlib

import gdstk

from cestune import files
from cestune.layout import kitcells
from cestune.layout.lna_input import Builder, devices
from cestune.netlist import load_sizing


def build_library(sizing, folder):
    cells = kitcells.draw(devices(sizing), folder)
    top = Builder(sizing, cells).layout()
    library = gdstk.Library("lna_input", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library


def run(build):
    build = pathlib.Path(build)
    sizing = load_sizing(build / "sizing" / "sizing.json")
    library = build_library(sizing, build / "layout" / "kitcells")
    target = build / "gds" / "lna_input.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    with files.replacing(target) as temporary:
        library.write_gds(temporary)
    return target
