#!/usr/bin/env python3
"""The closed loop at one corner: oscillator fit, settling run, ten reference cycles on transistors, and the model."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
import loop_plan  # noqa: E402
import rawfile  # noqa: E402
from loop_report import ratio_table  # noqa: E402
from loop_runs import full_run, two_runs  # noqa: E402
from spicerun import Corner, SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--full", action="store_true", help="whole transistor loop from the preset vtune")
    parser.add_argument("--ratio-table", nargs="+", metavar="LOG", help="table of loop bench logs at several ratios")
    arguments = parser.parse_args()
    if arguments.ratio_table:
        print(ratio_table(arguments.ratio_table))
        return 0
    try:
        loop_plan.set_ratio(os.environ.get("BQ_LOOP_RATIO", "14.4"))
        corner = Corner.from_environment()
        (full_run if arguments.full else two_runs)(corner)
    except (SimulationError, lockmeasure.RecordError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
