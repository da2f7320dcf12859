"""Operating points of the sized stages with the kit's models, to check the sizing's DC equations.

Run as ``python3 -m cestune.sizing.kit_check [build]``; it reads build/sizing/sizing.json and works in
build/scratch_sizing/kit_check. It prints stage one at the four corners, and stage two at the ends of its
current range where the sizing holds stage two.
"""

import json
import pathlib
import sys

from cestune import corners
from cestune.sizing import characterise

RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")
CAPACITORS = ("cin", "cex", "cdec")


def supply_v(vcc_v, corner, tolerance=0.1):
    """vcc at the corner, the nominal vcc_v moved by the tolerance in the direction of the corner's supply."""
    return (1 + corners.supply_step(corner) * tolerance) * vcc_v


def corner_lines(corner, kinds):
    setting = corners.get(corner)
    lines = [f".lib {library} {section}" for library, section in map(setting.library, kinds)]
    return lines + [f".temp {setting.temp}"]


def deck(sizing, corner):
    vcc = supply_v(sizing["vcc_v"], corner)
    lines = [
        f"stage one operating point at {corner}",
        *corner_lines(corner, ("hbt", "res", "cap")),
        f"vsupply vcc 0 {vcc}",
        "vout vcc out 0",
        f"iref 0 ibias {sizing['ibias_ua']}u",
        f"rls e1 0 {sizing['ls']['r_dc_ohm']}",
    ]
    for name, nodes in (("q1", "c1 b1 e1 0"), ("q2", "out b2 c1 0"), ("qref", "ibias bref 0 0")):
        for k in range(sizing[name]["instances"]):
            lines.append(f"xq_{name}_{k} {nodes} npn13G2 Nx={sizing[name]['nx']}")
    nodes = {"rb": "ibias b1", "rb_ref": "ibias bref", "divider_top": "vcc b2", "divider_bottom": "b2 0"}
    for name in RESISTORS:
        lines.append(f"xr_{name} {nodes[name]} 0 rppd w={sizing[name]['w_um']}u l={sizing[name]['l_um']}u b=0 ps=0.18u")
    # one resistor of each size alone at 1 V, to read its value
    for name in RESISTORS:
        lines += [f"vunit_{name} unit_{name} 0 1",
                  f"xunit_{name} unit_{name} 0 0 rppd w={sizing[name]['w_um']}u l={sizing[name]['l_um']}u b=0 ps=0.18u"]
    for name in CAPACITORS:
        lines += [f"vcap_{name} cap_{name} 0 dc 0 ac 1",
                  f"xcap_{name} cap_{name} 0 cap_cmim w={sizing[name]['w_um']}u l={sizing[name]['l_um']}u"]
    lines += [".control", "op"]
    lines += [
        "let vce_q1_v = v(c1) - v(e1)",
        "let vce_q2_v = v(out) - v(c1)",
        "let ic_q1_ma = i(vout) * 1e3",
        "let vce_qref_v = v(ibias)",
        "print vce_q1_v vce_q2_v ic_q1_ma vce_qref_v",
    ]
    for name in RESISTORS:
        lines += [f"let r_{name} = -1 / i(vunit_{name})", f"print r_{name}"]
    lines += ["ac lin 1 1e9 1e9"]
    for name in CAPACITORS:
        lines += [f"let c_{name}_pf = -imag(i(vcap_{name})) / (2 * pi * 1e9) * 1e12", f"print c_{name}_pf"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(sizing, folder, names=None):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    result = {}
    for corner in corners.names() if names is None else names:
        found = characterise.values(characterise.run_deck(folder, f"stage_one_{corner}", deck(sizing, corner)))
        names = (["vce_q1_v", "vce_q2_v", "ic_q1_ma", "vce_qref_v"] + [f"r_{name}" for name in RESISTORS]
                 + [f"c_{name}_pf" for name in CAPACITORS])
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"{corner}: ngspice printed no {', '.join(missing)}")
        result[corner] = {name: found[name] for name in names}
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = pathlib.Path(argv[0] if argv else "build")
    sizing = json.loads((build / "sizing" / "sizing.json").read_text())["input"]
    points = operating_points(sizing, build / "scratch_sizing" / "kit_check")
    for corner, figures in points.items():
        print(corner, " ".join(f"{name}={value:.5g}" for name, value in figures.items()))

    document = json.loads((build / "sizing" / "sizing.json").read_text())
    stage = document.get("stage_two")
    if isinstance(stage, dict):
        from cestune.sizing import hbt, stage_two
        table = hbt.read_table()
        stage = dict(stage, vcc_v=sizing["vcc_v"])
        for current in stage["current_range_ma"]:
            reference = stage_two.reference_current(current, table) * 1e3
            found = stage_two_points(stage, current, reference, build / "scratch_sizing" / "kit_check")
            for corner, figures in found.items():
                print(f"stage two {current:g} mA", corner,
                      " ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    return 0



# stage two

STAGE_TWO_RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")


def stage_two_deck(stage, current_ma, reference_ua, corner, tolerance=0.1):
    vcc = supply_v(stage["vcc_v"], corner, tolerance)
    lines = [
        f"stage two operating point at {corner}, {current_ma} mA",
        *corner_lines(corner, ("hbt", "res")),
        f"vsupply vcc 0 {vcc}",
        "vout vcc t2 0",
        f"iref 0 ibias2 {reference_ua}u",
    ]
    # the emitter spiral is its DC resistance at an operating point
    lines.append(f"rdegeneration e3 0 {stage['degeneration']['r_dc_ohm']}")
    for name, nodes in (("q3", "c3 b3 e3 0"), ("q4", "t2 b2 c3 0"), ("qref2", "ibias2 bref2 eref2 0")):
        for k in range(stage[name]["instances"]):
            lines.append(f"xq_{name}_{k} {nodes} npn13G2 Nx={stage[name]['nx']}")
    partner = stage["degeneration_ref"]
    lines.append(f"xr_degeneration_ref eref2 0 0 rsil w={partner['w_um']}u l={partner['l_um']}u b=0")
    nodes = {"rb": "ibias2 b3", "rb_ref": "ibias2 bref2",
             "divider_top": "vcc b2", "divider_bottom": "b2 0"}
    for name in STAGE_TWO_RESISTORS:
        lines.append(f"xr_{name} {nodes[name]} 0 rppd w={stage[name]['w_um']}u l={stage[name]['l_um']}u "
                     f"b=0 ps=0.18u")
    lines += [".control", "op",
              "let vce_q3_v = v(c3) - v(e3)",
              "let vce_q4_v = v(t2) - v(c3)",
              "let vce_qref2_v = v(ibias2) - v(eref2)",
              "let ic_q4_ma = i(vout) * 1e3",
              "print vce_q3_v vce_q4_v vce_qref2_v ic_q4_ma",
              ".endc", ".end", ""]
    return "\n".join(lines)


def stage_two_points(stage, current_ma, reference_ua, folder, names=None):
    """Operating points of stage two with its reference current forced into ibias2."""
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    result = {}
    for corner in corners.names() if names is None else names:
        name = f"stage_two_{corner}_{current_ma:g}ma".replace(".", "p")
        found = characterise.values(characterise.run_deck(folder, name,
                                                          stage_two_deck(stage, current_ma, reference_ua, corner)))
        names = ["vce_q3_v", "vce_q4_v", "vce_qref2_v", "ic_q4_ma"]
        missing = [figure for figure in names if figure not in found]
        if missing:
            raise RuntimeError(f"{corner}: ngspice printed no {', '.join(missing)}")
        result[corner] = {figure: found[figure] for figure in names}
    return result


if __name__ == "__main__":
    sys.exit(main())
