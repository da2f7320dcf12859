"""Operating points of the sized stage one with the kit's models, to check the sizing's DC equations.

Run as ``python3 -m cestune.sizing.kit_check [build]``; it reads build/sizing/sizing.json and works in
build/scratch_sizing/kit_check.
"""

import json
import pathlib
import sys

from cestune.sizing import characterise

CORNERS = {
    "tt": {"hbt": "hbt_typ", "res": "res_typ", "temp": 27.0, "supply": "nominal"},
    "slow_cold": {"hbt": "hbt_wcs", "res": "res_wcs", "temp": -40.0, "supply": "low"},
    "slow_hot": {"hbt": "hbt_wcs", "res": "res_wcs", "temp": 125.0, "supply": "low"},
    "fast_hot": {"hbt": "hbt_bcs", "res": "res_bcs", "temp": 125.0, "supply": "high"},
}
RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")
CAPACITORS = ("cin", "cex", "cdec")
CAP_LIBRARY = {"tt": "cap_typ", "slow_cold": "cap_wcs", "slow_hot": "cap_wcs", "fast_hot": "cap_bcs"}


def supply_v(sizing, which, tolerance=0.1):
    return {"nominal": 1.0, "low": 1 - tolerance, "high": 1 + tolerance}[which] * sizing["vcc_v"]


def deck(sizing, corner):
    setting = CORNERS[corner]
    vcc = supply_v(sizing, setting["supply"])
    lines = [
        f"stage one operating point at {corner}",
        f".lib cornerHBT.lib {setting['hbt']}",
        f".lib cornerRES.lib {setting['res']}",
        f".lib cornerCAP.lib {CAP_LIBRARY[corner]}",
        f".temp {setting['temp']}",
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


def operating_points(sizing, folder, corners=tuple(CORNERS)):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    result = {}
    for corner in corners:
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
