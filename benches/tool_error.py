"""Post script of the tool bench: prints the errors of the predicted Re(Zin) and f0 against the ac run."""

import math
import os
import pathlib
import re
import sys

FIGURES = ("rezin_sim_ohm", "rezin_predicted_ohm", "f0_sim_ghz", "f0_predicted_ghz")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class ToolError(ValueError):
    pass


def figures(text):
    """The four figures that the deck echoes, raising if one is missing, repeated with another value or not a number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ToolError(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise ToolError(f"{name} is not finite: {field!r}")
        if name in found and found[name] != value:
            raise ToolError(f"{name} is printed twice with {found[name]} and {value}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ToolError(f"the run printed no {', '.join(missing)}")
    return found


def error_pct(predicted, simulated):
    """|predicted - simulated| / simulated in percent, for a positive simulated value."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ToolError(f"the {name} value {value!r} is not a number")
    if simulated <= 0:
        raise ToolError(f"the simulated value {simulated} is not positive")
    return abs(predicted - simulated) / simulated * 100


def errors(text):
    found = figures(text)
    return {
        "rezin_error_pct": error_pct(found["rezin_predicted_ohm"], found["rezin_sim_ohm"]),
        "f0_error_pct": error_pct(found["f0_predicted_ghz"], found["f0_sim_ghz"]),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("tool_error: give the run's log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = errors(log.read_text())
    except (OSError, ToolError) as error:
        print(f"tool_error: {log}: {error}", file=sys.stderr)
        return 1
    # Six digits print an error of 15.004 as past a limit of 15, where four would print 15, and still round
    # float noise such as 15.000000000000002 back to the limit.
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
