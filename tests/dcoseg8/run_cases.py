#!/usr/bin/env python3
# DCO slice figure cases

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "dcoseg8.py"
CASES = ROOT / "tests" / "cases" / "dcoseg8"

FIGURES = 16

# Shifts that the cycle cases add to one cycle: OUT idle 15 ps later, clkb 5 ps later, OUT evaluated 10 ps later
PRECHARGE_SHIFT = 15.0
SKEW_SHIFT = 5.0
EVALUATION_SHIFT = 10.0

# Both cycles of the good run agree within this, in ps
CYCLE_SPREAD = 0.05


def run(*arguments, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, result.stdout + result.stderr, figures


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, name, ok, detail):
        print(f"dcoseg8: {name} ... {'ok' if ok else 'FAILED: ' + detail}", flush=True)
        self.passed += ok
        self.failed += not ok


def main():
    tally = Tally()

    # Expect a failure with its message and no figure
    def fails(name, message, *arguments, environment=None):
        status, output, figures = run(*arguments, environment=environment)
        if status == 0:
            tally.check(name, False, f"dcoseg8.py passed:\n{output}")
        elif figures:
            tally.check(name, False, f"dcoseg8.py failed but printed {len(figures)} figures")
        else:
            tally.check(name, message in output, f"no '{message}' in:\n{output}")

    # Read the recorded tt run of the schematic
    status, output, good = run(CASES / "good.meas")
    ok = status == 0 and len(good) == FIGURES and all(value > 0 for value in good.values())
    tally.check("good", ok, f"exit status {status}, {len(good)} figures:\n{output}")
    if ok:
        # Figures are printed to six digits
        tally.check("good_stage_sum", all(abs(good[f"{edge}_stage_ps"] * 8 / good[f"{edge}_delay_ps"] - 1) < 1e-5
                                          for edge in ("fast", "slow")),
                    f"the stage delays are not an eighth of {good['fast_delay_ps']} and {good['slow_delay_ps']} ps")
        tally.check("good_slow_edge", 4 < good["slow_over_fast"] < 8,
                    f"slow_over_fast is {good['slow_over_fast']}, not the 4 to 8 of a DML chain")
        tally.check("good_headed_slower", good["headed_stage_ps"] > good["unheaded_nand_stage_ps"],
                    f"the headed stage ({good['headed_stage_ps']} ps) is not slower than the unheaded ones")

    # Slow down one cycle and then the other. The figure must follow the slower cycle in both orders.
    cycles = {}
    for name in ("first_cycle_slower", "second_cycle_slower"):
        status, output, figures = run(CASES / f"{name}.meas")
        ok = status == 0 and len(figures) == FIGURES
        tally.check(name, ok, f"exit status {status}:\n{output}")
        if ok:
            cycles[name] = figures
    if good and len(cycles) == 2:
        for figure, shift in (("precharge_ps", PRECHARGE_SHIFT), ("clock_skew_ps", SKEW_SHIFT),
                              ("dynamic_delay_ps", EVALUATION_SHIFT)):
            for name, figures in cycles.items():
                picked = abs(figures[figure] - good[figure] - shift) < CYCLE_SPREAD
                tally.check(f"{name}_picks_{figure}", picked,
                            f"{figure} is {figures[figure]}, not the slower cycle's {good[figure] + shift}")
        tally.check("cycle_orders_agree",
                    abs(cycles["first_cycle_slower"]["precharge_ps"] - cycles["second_cycle_slower"]["precharge_ps"])
                    < CYCLE_SPREAD, "the two orders give different pre-charge times")

    fails("missing_measure", "the measure pre2_t4 is missing", CASES / "missing_measure.meas")
    fails("garbled", "cannot read 'eval2_t5", CASES / "garbled.meas")
    fails("no_precharge", "y3 did not pre-charge: 1.2 V at the end of pre-charge 2", CASES / "no_precharge.meas")
    fails("missing_file", "cannot read the measures", CASES / "absent.meas")

    # Run without a file, as signoff would, but with no SIGNOFF_DIR
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    fails("no_signoff_dir", "run under signoff, which sets SIGNOFF_DIR", environment=environment)

    print(f"dcoseg8: {tally.passed} passed, {tally.failed} failed", flush=True)
    return 0 if tally.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
