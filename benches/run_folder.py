"""The run folder that a post script reads: its argument, or SIGNOFF_DIR as signoff sets it."""

import os
import pathlib
import sys


def run_folder(program, argv):
    """The folder, or None after one line on standard error when neither is given."""
    if argv:
        return pathlib.Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    print(f"{program}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
    return None
