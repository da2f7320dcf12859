"""Characterise npn13G2 in batch ngspice and write the table that the sizing reads.

Run as ``python3 -m cestune.sizing.characterise [run folder]``. Every row is one instance of Nx emitters at a forced
collector current and a fixed VCE, at one corner. ``--if-stale`` rebuilds every kit table whose stamp no longer
matches the kit and its generator, and ``--check`` only names them.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

from cestune import corners

TABLE = pathlib.Path(__file__).with_name("data") / "npn13g2.csv"
COLUMNS = ["corner", "temp_c", "nx", "ic_ma", "vce_v", "vbe_v", "ib_ua", "gm_ms", "gpi_us", "y11_re_ms", "y11_im_ms",
           "y21_re_ms", "y21_im_ms", "y12_re_ms", "y12_im_ms"]

NX = [1, 2, 4, 8, 10]
DENSITY_MA = [0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5]
VCE_V = 0.6
FREQUENCY_HZ = 2.165e9


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the npn13G2 models cannot be found")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerHBT.lib").is_file():
        raise RuntimeError(f"no cornerHBT.lib under {path}")
    return path


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: see {name}.log")
    return result.stdout


def values(output):
    found = {}
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+|nan|-nan)\s*$", output, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def deck(corner, nx):
    setting = corners.get(corner)
    library, section = setting.library("hbt")
    start = 0.85 - 1.6e-3 * (setting.temp - 27.0)
    lines = [f"npn13G2 at {corner}, Nx {nx}", f".lib {library} {section}", f".temp {setting.temp}"]
    for k, density in enumerate(DENSITY_MA):
        current = density * nx
        lines += [
            f"iset{k} 0 n{k} {current}m",
            f"fsense{k} 0 n{k} vc{k} 1",
            f"cloop{k} n{k} 0 1",
            f"ebase{k} x{k} 0 n{k} 0 1",
            f"vac{k} x{k} b{k} dc 0 ac 1",
            f"vc{k} c{k} 0 {VCE_V}",
            f"xq{k} c{k} b{k} 0 0 npn13G2 Nx={nx}",
            f".nodeset v(n{k})={start:.3f}",
        ]
    lines += [".control", "op"]
    for k in range(len(DENSITY_MA)):
        lines += [
            f"let vbe_{k} = v(b{k})",
            f"let ib_{k} = i(vac{k})",
            f"let gm_{k} = @q.xq{k}.qnpn13g2[gm]",
            f"let gpi_{k} = @q.xq{k}.qnpn13g2[gpi]",
            f"print vbe_{k} ib_{k} gm_{k} gpi_{k}",
        ]
    lines += [f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}"]
    for k in range(len(DENSITY_MA)):
        # the base is driven at -1 V through vac, and vc carries the collector current reversed
        lines += [f"let yre_{k} = -real(i(vac{k}))", f"let yim_{k} = -imag(i(vac{k}))",
                  f"let yfre_{k} = real(i(vc{k}))", f"let yfim_{k} = imag(i(vc{k}))",
                  f"print yre_{k} yim_{k} yfre_{k} yfim_{k}"]
    for k in range(len(DENSITY_MA)):
        lines += [f"alter vac{k} acmag=0", f"alter vc{k} acmag=1"]
    lines += [f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}"]
    for k in range(len(DENSITY_MA)):
        lines += [f"let yrre_{k} = real(i(vac{k}))", f"let yrim_{k} = imag(i(vac{k}))", f"print yrre_{k} yrim_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(folder):
    prepare(folder)
    rows = []
    for corner in corners.names():
        temperature = corners.get(corner).temp
        for nx in NX:
            found = values(run_deck(folder, f"npn_{corner}_nx{nx}", deck(corner, nx)))
            for k, density in enumerate(DENSITY_MA):
                try:
                    rows.append([corner, temperature, nx, density * nx, VCE_V, found[f"vbe_{k}"],
                                 found[f"ib_{k}"] * 1e6, found[f"gm_{k}"] * 1e3, found[f"gpi_{k}"] * 1e6,
                                 found[f"yre_{k}"] * 1e3, found[f"yim_{k}"] * 1e3,
                                 found[f"yfre_{k}"] * 1e3, found[f"yfim_{k}"] * 1e3,
                                 found[f"yrre_{k}"] * 1e3, found[f"yrim_{k}"] * 1e3])
                except KeyError as missing:
                    raise RuntimeError(f"{corner} Nx {nx}: ngspice printed no {missing}") from None
    return rows


def write_table(path, generator, columns, rows, stamp):
    """A cached table: its generator line with the stamp, the column names, then rows of a name and numbers.

    The table is written beside its place and renamed over it, so that a stopped run leaves the old one.
    """
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w") as handle:
        handle.write(f"# generated by {generator}, stamp {stamp}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join([row[0]] + [f"{value:.6g}" for value in row[1:]]) + "\n")
    partial.replace(path)


def write(rows, stamp, path=TABLE):
    write_table(path, "python3 -m cestune.sizing.characterise (cestune/sizing/characterise.py), "
                f"ngspice with the kit's npn13G2 models at {FREQUENCY_HZ / 1e9:g} GHz", COLUMNS, rows, stamp)


def main(argv=None):
    from cestune.sizing import kit_tables

    return kit_tables.main(argv, default="npn13g2")


if __name__ == "__main__":
    sys.exit(main())
