"""Kit devices from the SG13_dev PCells, drawn in one KLayout batch run and read back with gdstk."""

import hashlib
import json
import os
import pathlib
import shutil
import subprocess

import gdstk

BATCH = pathlib.Path(__file__).with_name("pcells_batch.py")

# npn13G2 emitter, as drawn; the kit's LVS deck knows no other
EMITTER_LENGTH = "0.9u"
EMITTER_WIDTH = "0.07u"


class KitError(RuntimeError):
    pass


def micron(value):
    return f"{round(value, 4):g}u"


def npn13g2(nx):
    return "npn13G2", {"Nx": int(nx), "le": EMITTER_LENGTH, "we": EMITTER_WIDTH}


def rppd(w, l):
    return "rppd", {"w": micron(w), "l": micron(l), "b": "0", "ps": "0.18u"}


def cmim(w, l):
    return "cmim", {"w": micron(w), "l": micron(l)}


def cell_name(pcell, parameters):
    digest = hashlib.sha1(json.dumps([pcell, parameters], sort_keys=True).encode()).hexdigest()[:8]
    return f"{pcell}_{digest}"


def klayout_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's PCells cannot be drawn")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        raise KitError(f"no KLayout set-up of ihp-sg13g2 under {kit}")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(kit)
    return environment


def run_batch(klayout, environment, jobs, folder):
    """Draw jobs in one KLayout run; a failed run takes away the folders and files that it made."""
    made = [parent for parent in (folder, *folder.parents) if not parent.exists()]
    folder.mkdir(parents=True, exist_ok=True)
    job_file = folder / "jobs.json"
    succeeded = False
    try:
        job_file.write_text(json.dumps(jobs, indent=1))
        result = subprocess.run(
            [klayout, "-zz", "-rd", f"jobs={job_file.resolve()}", "-r", str(BATCH)],
            env=environment, capture_output=True, text=True, timeout=600,
        )
        unwritten = [job["name"] for job in jobs if not pathlib.Path(job["gds"]).exists()]
        if result.returncode != 0 or unwritten:
            raise KitError(f"KLayout PCell run failed (exit {result.returncode}, not written {unwritten}):\n"
                           f"{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        succeeded = True
    finally:
        job_file.unlink(missing_ok=True)
        if not succeeded:
            for job in jobs:
                pathlib.Path(job["gds"]).unlink(missing_ok=True)
            for parent in made:
                if parent.is_dir() and not any(parent.iterdir()):
                    parent.rmdir()


def draw(devices, folder):
    """Draw every distinct (pcell, parameters) of devices once; returns the cells by cell_name."""
    folder = pathlib.Path(folder)
    jobs = {}
    for pcell, parameters in devices:
        name = cell_name(pcell, parameters)
        jobs[name] = {"pcell": pcell, "parameters": parameters, "name": name,
                      "gds": str((folder / f"{name}.gds").resolve())}

    # a device drawn by an earlier run is read back from its file
    missing = [job for job in jobs.values() if not pathlib.Path(job["gds"]).exists()]
    if missing:
        environment = klayout_environment()
        klayout = shutil.which("klayout")
        if klayout is None:
            raise KitError("klayout is not on the PATH")
        run_batch(klayout, environment, missing, folder)

    cells = {}
    for name, job in jobs.items():
        library = gdstk.read_gds(job["gds"])
        tops = [cell for cell in library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise KitError(f"{job['gds']} holds no top cell {name}")
        cell = tops[0].copy(name)
        cell.flatten()
        cells[name] = cell
    return cells
