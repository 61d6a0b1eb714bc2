#!/usr/bin/env python3
"""Fail a bench run whose operating point converged only by ngspice's transient fallback.

Run by signoff after a deck (post), or called by the other post scripts: reads the run's log
(run.log in $SIGNOFF_DIR) and exits non-zero, naming the note, if ngspice fell back to a
transient operating point ("Transient op started"), whose result may leave a node floating or a
latch unsettled. A missing or empty log fails too. Prints op_fallbacks = 0 when the log is clean.
"""
import argparse
import os
import sys

NOTE = "Transient op started"


class LogError(Exception):
    pass


def check_log(path):
    """Raise LogError if the log is missing, empty, or holds the fallback note."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise LogError("cannot read %s: %s" % (path, e))
    if not text.strip():
        raise LogError("%s is empty" % path)
    n = text.count(NOTE)
    if n:
        raise LogError("%s: %d operating point(s) converged only by the transient fallback (%r)"
                       % (path, n, NOTE))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="the run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--log", default="run.log")
    args = ap.parse_args(argv)
    if not args.dir:
        print("opcheck: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        check_log(os.path.join(args.dir, args.log))
    except LogError as e:
        print("opcheck: %s" % e, file=sys.stderr)
        return 1
    print("op_fallbacks = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
