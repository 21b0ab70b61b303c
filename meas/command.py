"""The command line shared by the benches' post scripts."""

import os
import sys

from .record import RecordError


def run(argv, bench, figures):
    """Print figures(path) as name = value lines; path is argv[1] or $SIGNOFF_DIR/BENCH.txt."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.txt")
    try:
        found = figures(path)
    except RecordError as error:
        print(f"error: {bench} record: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
