#!/usr/bin/env python3
# DCO testbench runs

import argparse
import os

import gates
from gates import FigureError, read_measures


class Run(gates.Run):
    """The measures of one run by name, with its supply and the time between two crossings."""

    def span(self, later, earlier, what):
        """Time from one measured crossing to a later one, which must come after it."""
        value = self.get(later) - self.get(earlier)
        if value <= 0:
            raise FigureError(f"{what}: {later} at {self.get(later) * 1e9:.4f} ns is not after {earlier} at "
                              f"{self.get(earlier) * 1e9:.4f} ns")
        return value


def main(bench, description, figures, report, run_class=Run):
    """Read BENCH.meas from the argument or from $SIGNOFF_DIR and print the figures, or the error and status 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("measures", nargs="?", help=f"the deck's measure file (default: $SIGNOFF_DIR/{bench}.meas)")
    options = parser.parse_args()

    path = options.measures
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: give the measure file, or run under signoff, which sets SIGNOFF_DIR", flush=True)
            return 1
        path = os.path.join(folder, f"{bench}.meas")

    try:
        report(f"reading {path}")
        found = figures(run_class(read_measures(path), path))
    except FigureError as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
