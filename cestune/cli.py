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
    "layout": "cestune.layout",
    "extract": "cestune.extract",
}


def step(name, build, request=None):
    module = importlib.import_module(STEPS[name])
    start = time.monotonic()
    if name == "size":
        module.run(build, request)
    else:
        module.run(build)
    print(f"cestune {name}: {time.monotonic() - start:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cestune", description="size, netlist, refine, draw and extract the LNA")
    parser.add_argument("step", choices=[*STEPS, "all"], help="the step to run, or all of them in order")
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build"), help="build folder (default build)")
    parser.add_argument("--request", type=pathlib.Path, default=None, help="design request (default: the package's own)")
    args = parser.parse_args(argv)

    names = list(STEPS) if args.step == "all" else [args.step]
    for name in names:
        step(name, args.build, args.request)
    return 0


if __name__ == "__main__":
    sys.exit(main())
