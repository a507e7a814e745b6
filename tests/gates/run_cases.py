#!/usr/bin/env python3
# Gates figure cases

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "gates.py"
CASES = ROOT / "tests" / "cases" / "gates"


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
        print(f"gates: {name} ... {'ok' if ok else 'FAILED: ' + detail}", flush=True)
        self.passed += ok
        self.failed += not ok


def main():
    tally = Tally()

    # Expect a failure with its message
    def fails(name, message, *arguments, environment=None):
        status, output, figures = run(*arguments, environment=environment)
        if status == 0:
            tally.check(name, False, f"gates.py passed:\n{output}")
        elif figures:
            tally.check(name, False, f"gates.py failed but printed {len(figures)} figures")
        else:
            tally.check(name, message in output, f"no '{message}' in:\n{output}")

    # Read the good run, where the kit's rising input is the slower edge
    status, output, good = run(CASES / "good.meas")
    ok = status == 0 and len(good) == 22 and good["kit_in_rise_delay_ps"] > good["kit_in_fall_delay_ps"]
    tally.check("good", ok, f"exit status {status}, {len(good)} figures:\n{output}")
    if ok:
        tally.check("good_picks_rising_input", good["kit_delay_ps"] == good["kit_in_rise_delay_ps"],
                    f"kit_delay_ps is {good['kit_delay_ps']}, the slower edge {good['kit_in_rise_delay_ps']}")

    # Exchange the kit's two edges, so that the falling input is the slower one
    status, output, swapped = run(CASES / "kit_fall_slower.meas")
    ok = status == 0 and bool(good) and swapped.get("kit_in_fall_delay_ps") == good.get("kit_in_rise_delay_ps")
    tally.check("kit_fall_slower", ok, f"exit status {status}:\n{output}")
    if ok:
        tally.check("kit_fall_slower_picks_falling_input",
                    swapped["kit_delay_ps"] == swapped["kit_in_fall_delay_ps"] == good["kit_delay_ps"] and
                    swapped["dynamic_delay_vs_kit"] == good["dynamic_delay_vs_kit"],
                    f"kit_delay_ps is {swapped['kit_delay_ps']}, the slower edge {swapped['kit_in_fall_delay_ps']}")

    fails("no_evaluation", "stage 9 (avd_nand2b_1) of the dml chain did not evaluate", CASES / "no_evaluation.meas")
    fails("failed_measure", "the measure dml_fall_q7 is missing", CASES / "failed_measure.meas")
    fails("window_past_end", "the window ends at stage 18, past stage 16", CASES / "good.meas", "--window", 11, 18)
    fails("window_with_first_stage", "stage 1 is driven by the ideal source", CASES / "good.meas", "--window", 1, 8)
    fails("window_uneven", "as many NAND stages as NOR stages", CASES / "good.meas", "--window", 5, 11)
    fails("missing_file", "cannot read the measures", CASES / "absent.meas")
    fails("garbled", "cannot read 'cycle_q6", CASES / "garbled.meas")

    # Run without a file, as signoff would, but with no SIGNOFF_DIR
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    fails("no_signoff_dir", "run under signoff, which sets SIGNOFF_DIR", environment=environment)

    print(f"gates: {tally.passed} passed, {tally.failed} failed", flush=True)
    return 0 if tally.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
