"""The project's own wide-line spacing check (M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's layout rules)."""

import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from cestune import layers
from cestune.layout.checks import CheckError, command


@dataclass(frozen=True)
class WideRule:
    name: str
    width: float
    space: float
    run: float


METAL1_RULES = (WideRule("M1.e", 0.3, 0.22, 1.0), WideRule("M1.f", 10.0, 0.6, 10.0))
METALN_RULES = (WideRule("Mn.e", 0.39, 0.24, 1.0), WideRule("Mn.f", 10.0, 0.6, 10.0))

# The kit's deck leaves TopMetal2 inside the inductor marker out of TM2.bR, and this check does not,
# so every spiral side must keep 5 um to its neighbours once it is wider than 5 um over more than 50 um.
TOPMETAL2_RULES = (WideRule("TM2.bR", 5.0, 5.0, 50.0),)

RULES = {
    "Metal1": METAL1_RULES,
    "Metal2": METALN_RULES,
    "Metal3": METALN_RULES,
    "Metal4": METALN_RULES,
    "Metal5": METALN_RULES,
    "TopMetal2": TOPMETAL2_RULES,
}
LAYER_ORDER = list(RULES)


@dataclass(frozen=True)
class Problem:
    layer: str
    rule: WideRule
    space: float
    run: float
    x: float
    y: float

    @property
    def severity(self):
        return self.space / self.rule.space

    def __str__(self):
        return (f"{self.layer} space of {self.space:.3f} um over a run of {self.run:.3f} um beside a line wider "
                f"than {self.rule.width:g} um at ({self.x:.3f}, {self.y:.3f}), below {self.rule.space:g} um "
                f"({self.rule.name})")


def load(path):
    """The layout of a GDS file and its only top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({error})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def merged_layer(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def rule_problems(region, layer, rule, dbu):
    """Spaces below rule.space between any metal and a part wider than rule.width, over more than rule.run."""
    half_width = round(rule.width / 2 / dbu)
    wide = region.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # The run must exceed rule.run, so the shortest projection reported is one database unit longer.
    # Shielding stays off because the wide part's own edges lie on the layer's edges and would hide a
    # wide line that faces another wide line.
    pairs = region.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection, None,
                                    round(rule.run / dbu) + 1, None, False)

    # two wide lines report their gap once from each side
    seen = set()
    problems = []
    for pair in pairs.each():
        key = frozenset([pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2])
        if key in seen:
            continue
        seen.add(key)
        centre = pair.bbox().center()
        run = min(pair.first.length(), pair.second.length())
        problems.append(Problem(layer, rule, pair.distance() * dbu, run * dbu, centre.x * dbu, centre.y * dbu))
    return problems


def ordered(problems):
    """Worst first (smallest share of its limit), then by layer and place."""
    return sorted(problems, key=lambda p: (p.severity, LAYER_ORDER.index(p.layer), p.rule.name, p.y, p.x))


def check(path):
    layout, cell = load(path)
    regions = {name: merged_layer(layout, cell, layers.METALS[name][0]) for name in RULES}
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{path}: no shape on Metal1 to Metal5 or TopMetal2, nothing to check")

    problems = []
    for name, rules in RULES.items():
        for rule in rules:
            problems += rule_problems(regions[name], name, rule, layout.dbu)
    return ordered(problems)


def main(argv=None):
    return command("python3 -m cestune.layout.wide_lines", "wide-line spacing check of a layout", "wide-line spacing", check, argv)


if __name__ == "__main__":
    sys.exit(main())
