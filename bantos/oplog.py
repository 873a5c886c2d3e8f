"""Operating points that needed ngspice's transient fallback, counted from a run's log."""

import argparse
import sys
from pathlib import Path

STARTED = "Transient op started"
FINISHED = "Transient op finished successfully"
FAILED = "Transient op failed"
SOLVED = ("Initial Transient Solution", "Operating Point", "No. of Data Rows")


class LogError(Exception):
    """The log is missing, empty or shows a fallback that did not finish."""


def fallbacks(text):
    """Number of operating points in the log that ngspice reached only by its transient fallback."""
    if not any(mark in text for mark in SOLVED):
        raise LogError("the log shows no completed analysis")
    started, finished = text.count(STARTED), text.count(FINISHED)
    if FAILED in text or finished != started:
        raise LogError(f"{started - finished} of {started} transient fallbacks did not finish")
    return started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bantos.oplog", description=__doc__)
    parser.add_argument("log", help="ngspice log of the run")
    args = parser.parse_args(argv)
    path = Path(args.log)
    try:
        if not path.is_file():
            raise LogError(f"no log at {path}")
        count = fallbacks(path.read_text(errors="replace"))
    except LogError as error:
        print(f"Error: oplog: {error}", file=sys.stderr)
        return 1
    print(f"fallback_ops = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
