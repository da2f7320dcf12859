"""Command line of cestune: each step reads from build/ or the design request and writes into build/."""

import argparse
import importlib
import pathlib
import sys
import time

STEPS = {
    "size": "cestune.sizing",
    "netlist": "cestune.netlist",
    "refine": "cestune.refine",
    "layout": "cestune.layout.gds",
    "extract": "cestune.extract",
}

DESCRIPTIONS = {
    "size": "Size the LNA from the design request and write sizing/sizing.json, sizing/profiles.inc, "
            "sizing/input_bench.inc and sizing/predictions.json.",
    "netlist": "Write the schematics netlist/lna_input.spice and netlist/lna.spice from the sizing.",
    "refine": "Refine Lg and the profile codes with ngspice runs of netlist/lna.spice at tt and write "
              "sizing/refined.json.",
    "layout": "Draw lna_input from the sizing with the kit's PCells and write gds/lna_input.gds.",
    "extract": "Extract gds/lna_input.gds with the kit's LVS deck and write extracted/lna_input.spice.",
    "all": "Run size, netlist, refine, layout and extract in turn.",
}

# inputs of each step in its build folder, with the step that writes each
INPUTS = {
    "size": (),
    "netlist": (("sizing/sizing.json", "size"),),
    "refine": (("sizing/sizing.json", "size"), ("sizing/profiles.inc", "size"), ("netlist/lna.spice", "netlist")),
    "layout": (("sizing/sizing.json", "size"),),
    "extract": (("gds/lna_input.gds", "layout"), ("netlist/lna_input.spice", "netlist")),
}

TAKES_REQUEST = ("size", "all")


class Refusal(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def parser():
    top = Parser(prog="cestune", description="Size, netlist, refine, draw and extract the LNA.")
    top.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build"),
                     help="build folder (default build)")
    steps = top.add_subparsers(dest="step", metavar="step", required=True)
    for name in [*STEPS, "all"]:
        step_parser = steps.add_parser(name, help=DESCRIPTIONS[name], description=DESCRIPTIONS[name])
        step_parser.add_argument("--build", type=pathlib.Path, default=argparse.SUPPRESS,
                                 help="build folder (default build)")
        if name in TAKES_REQUEST:
            step_parser.add_argument("--request", type=pathlib.Path, default=None,
                                     help="design request (default cestune/request.toml)")
    return top


def missing_steps(build, name):
    """The steps that must run before name, in pipeline order, because build lacks their outputs."""
    needed = set()

    def visit(step):
        for relative, maker in INPUTS[step]:
            if not (build / relative).is_file():
                needed.add(maker)
                visit(maker)

    visit(name)
    return [step for step in STEPS if step in needed]


def sequence(steps):
    if len(steps) == 1:
        return f"run {steps[0]} first"
    rest = steps[1:]
    tail = rest[0] if len(rest) == 1 else f"{', '.join(rest[:-1])} and {rest[-1]}"
    return f"run {steps[0]}, then {tail}"


def check_inputs(build, name):
    absent = [(build / relative).as_posix() for relative, _ in INPUTS[name] if not (build / relative).is_file()]
    if absent:
        raise Refusal(f"no {' or '.join(absent)}; {sequence(missing_steps(build, name))}")


def expected(error):
    """An error that the package raises on purpose; anything else is a fault of the tool and keeps its traceback."""
    return any(kind.__module__.split(".")[0] == "cestune" for kind in type(error).__mro__)


def message(name, error, request):
    text = str(error)
    if name == "size" and not text.startswith("design request"):
        from cestune.sizing import request as request_reader
        text = f"design request {request or request_reader.DEFAULT} cannot be sized: {text}"
    return f"cestune {name}: {text}"


def step(name, build, request=None):
    check_inputs(build, name)
    module = importlib.import_module(STEPS[name])
    start = time.monotonic()
    if name == "size":
        module.run(build, request)
    else:
        module.run(build)
    print(f"cestune {name}: {time.monotonic() - start:.1f} s", flush=True)


def main(argv=None):
    top = parser()
    args, extra = top.parse_known_args(argv)
    if extra:
        if any(argument.split("=")[0] == "--request" for argument in extra):
            top.exit(2, f"cestune {args.step}: the {args.step} step takes no --request; only "
                        f"{' and '.join(TAKES_REQUEST)} read a design request\n")
        top.exit(2, f"cestune {args.step}: unrecognised arguments {' '.join(extra)}\n")

    names = list(STEPS) if args.step == "all" else [args.step]
    for name in names:
        try:
            step(name, args.build, getattr(args, "request", None))
        except Exception as error:
            if not expected(error):
                raise
            print(message(name, error, getattr(args, "request", None)), file=sys.stderr, flush=True)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
