"""Batch ngspice runs of the tool bench's circuit at tt, one folder and one thread a run."""

import concurrent.futures
import os
import pathlib
import re
import subprocess

from cestune import corners
from cestune.sizing import characterise

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "tool.sp"
INDUCTOR = ROOT / "cestune" / "spice" / "inductor2.lib"
PROFILES_INCLUDE = ".include $ROOT/build/sizing/profiles.inc"
CODES = ("nf_code", "gain_code", "tank1_code", "tank2_code", "cex_code")
PARALLEL_RUNS = 2

# An sp analysis of this deck ended in a segmentation fault of ngspice 45 (the same bench runs .sp under signoff),
# so refine runs .ac with the bench's ports, whose sources carry their z0: each EMF is 1 V behind its port's
# resistance. The power-wave S21 is then 2 V2 sqrt(rsource / rload); S22 comes from a second sweep with port 2
# driven alone.
MEASURES = """.control
set num_threads=1
let points = floor((fsweep_high - fsweep_low) / 1e6 + 0.5) + 1
ac lin $&points $&fsweep_low $&fsweep_high
let current = (1 - v(package)) / rsource
let zin = v(package) / current
let resistance = real(zin)
let reactance = imag(zin)
let reflection = db((zin - rsource) / (zin + rsource))
let gain = db(2 * v(rfout) * sqrt(rsource / rload))
let tankone = db(v(xdut.t1) / v(xdut.xstageone.b1))
let tanktwo = db(v(xdut.t2) / v(xdut.t1))
meas ac rezin_ohm find resistance at=$&fcentre
meas ac s11_low_db find reflection at=$&flow
meas ac s11_high_db find reflection at=$&fhigh
meas ac s21_peak_db max gain from=$&fsweep_low to=$&fsweep_high
meas ac f0_hz max_at gain from=$&fsweep_low to=$&fsweep_high
meas ac tank1_peak_hz max_at tankone from=$&fsweep_low to=$&fsweep_high
meas ac tank2_peak_hz max_at tanktwo from=$&fsweep_low to=$&fsweep_high
meas ac input_resonance_hz when reactance=0 rise=1
echo "rezin_ohm = $&rezin_ohm"
echo "s11_low_db = $&s11_low_db"
echo "s11_high_db = $&s11_high_db"
echo "s21_peak_db = $&s21_peak_db"
echo "f0_hz = $&f0_hz"
echo "tank1_peak_hz = $&tank1_peak_hz"
echo "tank2_peak_hz = $&tank2_peak_hz"
echo "input_resonance_hz = $&input_resonance_hz"
* output reflection
alter vport1 acmag=0
alter vport2 acmag=1
let points = floor((fsweep_high - fsweep_low) / 1e6 + 0.5) + 1
ac lin $&points $&fsweep_low $&fsweep_high
let zout = v(rfout) * rload / (1 - v(rfout))
let outreflection = db((zout - rload) / (zout + rload))
meas ac s22_low_db find outreflection at=$&flow
meas ac s22_high_db find outreflection at=$&fhigh
echo "s22_low_db = $&s22_low_db"
echo "s22_high_db = $&s22_high_db"
.endc
.end
"""
FIGURES = ("rezin_ohm", "s11_low_db", "s11_high_db", "s21_peak_db", "f0_hz", "tank1_peak_hz", "tank2_peak_hz",
           "input_resonance_hz", "s22_low_db", "s22_high_db")
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^}]*\}|\S+)")


class SimulationError(RuntimeError):
    pass


def read_parameters(text):
    """The .param assignments of an include in order, raising on a line that cannot be read."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.lower().startswith(".param"):
            raise SimulationError(f"line {number} of the profile include is not a .param line: {line!r}")
        body = stripped[len(".param"):]
        pairs = ASSIGNMENT.findall(body)
        if not pairs or ASSIGNMENT.sub("", body).strip():
            raise SimulationError(f"line {number} of the profile include cannot be read: {line!r}")
        found.update(pairs)
    return found


def nanohenry(value):
    """An inductance as the include writes it (6.65n or 6.65e-9) in nH."""
    text = str(value).strip().lower()
    try:
        if text.endswith("n"):
            return float(text[:-1])
        return float(text) * 1e9
    except ValueError:
        raise SimulationError(f"the inductance {value!r} cannot be read") from None


def write_parameters(parameters, title):
    lines = [f"* {title}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def overridden(parameters, state):
    """The sizing's parameters with the state's Lg and codes."""
    result = dict(parameters)
    missing = [name for name in ["lg"] + [f"{code}_{index}" for index in range(len(state.codes)) for code in CODES]
               if name not in result]
    if missing:
        raise SimulationError(f"the profile include has no {', '.join(missing)}")
    result["lg"] = f"{state.lg_nh:.6g}n"
    for index, codes in enumerate(state.codes):
        for code in CODES:
            result[f"{code}_{index}"] = str(int(codes[code]))
    return result


def deck(include, netlist, profile, vdd, vbias, models):
    bench = BENCH.read_text()
    if PROFILES_INCLUDE not in bench or "\n.control" not in bench:
        raise SimulationError(f"{BENCH} has no profile include or no control block")
    title, body = bench.split("\n", 1)
    body = body.replace(PROFILES_INCLUDE, f".include {include}").split("\n.control")[0]
    typical = corners.typical()
    header = [title]
    header += [f".lib {models / library} {section}" for library, section in typical.libraries()]
    header += [".option seed=1", f".temp {typical.temp:g}", f".param vdd={vdd}", f".param vbias={vbias}",
               f".param profile={profile}", f".include {INDUCTOR}", f".include {netlist}"]
    return "\n".join(header) + "\n" + body + "\n" + MEASURES


def run_one(folder, text):
    characterise.prepare(folder)
    (folder / "tool.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "tool.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "tool.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder}: see tool.log")
    found = characterise.values(result.stdout)
    return {name: found.get(name) for name in FIGURES}


class Simulator:
    """Runs every profile of a state, each in build/refine/iteration_N/PROFILE, two runs at a time."""

    def __init__(self, build, names, vdd, vbias):
        self.build = pathlib.Path(build).resolve()
        self.names = list(names)
        self.vdd = vdd
        self.vbias = vbias
        self.count = 0
        self.parameters = read_parameters((self.build / "sizing" / "profiles.inc").read_text())
        declared = self.parameters.get("profile_count")
        if declared is not None and declared != str(len(self.names)):
            raise SimulationError(f"the profile include holds {declared} profiles, the sizing {len(self.names)}")
        self.netlist = self.build / "netlist" / "lna.spice"
        if not self.netlist.is_file():
            raise SimulationError(f"{self.netlist} does not exist, run the netlist step first")
        self.models = characterise.kit_ngspice() / "models"

    def __call__(self, state):
        self.count += 1
        folder = self.build / "refine" / f"iteration_{self.count}"
        folder.mkdir(parents=True, exist_ok=True)
        include = folder / "profiles.inc"
        include.write_text(write_parameters(overridden(self.parameters, state),
                                            f"generated by cestune refine, iteration {self.count}; do not edit"))
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            for index, name in enumerate(self.names):
                text = deck(include, self.netlist, index, self.vdd, self.vbias, self.models)
                jobs[index] = pool.submit(run_one, folder / name, text)
            return [jobs[index].result() for index in range(len(self.names))]
