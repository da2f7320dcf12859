"""Outputs written through a temporary file beside them and a rename, so that a failed step leaves none half written."""

import contextlib
import os
import pathlib


@contextlib.contextmanager
def replacing(path):
    """A temporary path beside path that takes its place when the block ends without an error."""
    path = pathlib.Path(path)
    temporary = path.with_name(f".{path.name}.partial")
    try:
        yield temporary
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def write_text(path, text):
    with replacing(path) as temporary:
        temporary.write_text(text)
