#!/usr/bin/env python3
# DCO control bounds

import argparse
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from runs import (CONFIG, ROOT, CheckError, add_selection, figure, listed_rows, read_figures, recorded_benches,
                  run_benches)

LIMITS = ROOT / "signoff" / "avdyn.limits.toml"

# The replica must exceed the slowest segment's clock path and pre-charge by the design's stated margin
REPLICA_MARGIN = 1.20


class Bound:
    def __init__(self, bench, names, least, most, row, unit=""):
        self.bench = bench
        self.names = names
        self.least = least
        self.most = most
        self.row = row
        self.unit = unit

    def met(self, value):
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)

    def text(self):
        if self.least is not None and self.most is not None and self.least == self.most:
            return f"= {self.least:g}{self.unit}"
        if self.least is not None:
            return f">= {self.least:g}{self.unit}"
        return f"<= {self.most:g}{self.unit}"


def report(text):
    print(f"control_check: {text}", flush=True)


def ck_low_min_ps():
    # The CK low time is bound by the specification's row, in the row's own unit
    try:
        rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {LIMITS}: {error}") from None
    found = [row for row in rows if row.get("name") == "dco_ck_low_min"]
    if len(found) != 1 or "min" not in found[0]:
        raise CheckError(f"{LIMITS} has {len(found)} rows dco_ck_low_min with a min, not one")
    scale = {"ns": 1e3, "ps": 1.0}.get(found[0].get("unit"))
    if scale is None:
        raise CheckError(f"dco_ck_low_min is in '{found[0].get('unit')}', not ns or ps")
    return found[0]["min"] * scale


def bounds():
    return [
        Bound("dcoctl", ["replica_margin"], REPLICA_MARGIN, None, "plan:cell:avd_dcoctl:replica_margin_{corner}"),
        Bound("dcoctl", ["pc_low_ps"], ck_low_min_ps(), None, "plan:cell:avd_dcoctl:pc_low_{corner}", " ps"),
        Bound("dcoclk4", ["clk_fall_over_ref", "clk_rise_over_ref"], None, 1.0,
              "plan:cell:avd_dcoclk4:clock_strength_{corner}"),
        Bound("dcomode", ["capture_misses"], 0, 0, "plan:cell:avd_dcomode:capture_misses_{corner}"),
    ]


def judge(bound, corner, folder, recorded, rows, pending):
    figures = read_figures(folder / corner, recorded)
    values = {name: figure(figures, name, folder / corner) for name in bound.names}
    missed = [name for name, value in values.items() if not bound.met(value)]
    row = bound.row.format(corner=corner)
    listed = row in rows
    text = ", ".join(f"{name} {value:.4g}" for name, value in values.items())
    if not missed and listed:
        report(f"  {text} meets {bound.text()}, so remove {row} from {pending}: FAILED")
        return False
    if missed and listed:
        report(f"  {text} misses {bound.text()}, listed miss {row}")
        return True
    report(f"  {text} (bound {bound.text()}) {'ok' if not missed else 'FAILED'}")
    return not missed


def main():
    parser = argparse.ArgumentParser(description="Judge the figures of the DCO control benches against their bounds")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration with the benches (default {CONFIG})")
    parser.add_argument("--runs", help="a folder that already holds spec/BENCH/CORNER/post.txt (default: run the benches)")
    parser.add_argument("--pending", type=Path,
                        help="the pending list (default: signoff/pending, or the file pending beside recorded runs)")
    add_selection(parser)
    options = parser.parse_args()
    if options.pending:
        pending = options.pending
    elif options.runs:
        # Recorded runs carry the pending list of the state that they test
        pending = Path(options.runs) / "pending"
    else:
        pending = ROOT / "signoff" / "pending"

    started = time.monotonic()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="control_check_") as work:
        try:
            rows = listed_rows(pending)
            limits = [bound for bound in bounds() if bound.bench in options.benches]
            if options.runs:
                folders, errors = recorded_benches(options.runs, options.benches)
            else:
                folders, errors = run_benches(options.config, Path(work), report, options.benches)

            # Count a failed run once, and still judge the corners that printed their figures
            for bench, error in errors.items():
                report(f"FAILED: {error}")
                failed += 1

            for bound in limits:
                for corner in options.corners:
                    report(f"{bound.bench} {corner}:")
                    try:
                        ok = judge(bound, corner, folders[bound.bench], bool(options.runs), rows, pending)
                    except CheckError as error:
                        report(f"  FAILED: {error}")
                        ok = False
                    passed += ok
                    failed += not ok
        except CheckError as error:
            report(f"FAILED: {error}")
            failed += 1
    report(f"finished in {time.monotonic() - started:.1f} s")
    report(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
