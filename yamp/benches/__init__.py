"""Posts of the comparator's benches, which signoff runs after each deck."""

import argparse
import os
from pathlib import Path


def parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("log", nargs="?", help="the bench's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    return parser


def log_and_vdd(args, error):
    """The log's text and VDD, from the arguments or else from signoff's environment; any fault raises error."""
    log = args.log or (os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if "SIGNOFF_DIR" in os.environ else None)
    if log is None:
        raise error("give the log, or run as a signoff post with SIGNOFF_DIR set")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        except ValueError:
            raise error(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a voltage") from None
    try:
        return Path(log).read_text(), vdd
    except OSError as exception:
        raise error(f"can't read {log}: {exception.strerror}") from None
