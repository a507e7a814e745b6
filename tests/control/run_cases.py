#!/usr/bin/env python3
# DCO control figure cases

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "control"
PENDING = ROOT / "signoff" / "pending"
FIGURES = {"dcoctl": 13, "dcoclk4": 14, "dcomode": 25}

# Shifts that the cases add: a slice's pre-charge 50 ps, the replica 30 ps early, a clock's fall 5 ps and its clkb 10 ps
PRECHARGE_SHIFT = 50.0
REPLICA_SHIFT = -30.0
CLOCK_SHIFT = 5.0
LAG_SHIFT = 10.0

# Figures are printed to six digits
SPREAD = 0.01


def run(bench, *arguments, environment=None):
    script = ROOT / "benches" / f"{bench}.py"
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, result.stdout + result.stderr, figures


def measures(path):
    found = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return found


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, name, ok, detail):
        print(f"control_cases: {name} ... {'ok' if ok else 'FAILED: ' + detail}", flush=True)
        self.passed += ok
        self.failed += not ok

    def listed(self, name, ok, detail, row):
        """A case whose miss stands in signoff/pending under row: its miss passes, and a met case fails."""
        try:
            rows = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")}
        except OSError:
            return self.check(name, False, f"cannot read {PENDING}")
        if ok and row in rows:
            return self.check(name, False, f"it is met, so remove {row} from {PENDING}")
        if not ok and row in rows:
            print(f"control_cases: {name} ... listed miss {row}: {detail}", flush=True)
            self.passed += 1
            return None
        return self.check(name, ok, detail)


def main():
    tally = Tally()

    # Expect a failure with its message and no figure
    def fails(bench, name, message, *arguments, environment=None):
        status, output, figures = run(bench, *arguments, environment=environment)
        if status == 0:
            tally.check(f"{bench}_{name}", False, f"{bench}.py passed:\n{output}")
        elif figures:
            tally.check(f"{bench}_{name}", False, f"{bench}.py failed but printed {len(figures)} figures")
        else:
            tally.check(f"{bench}_{name}", message in output, f"no '{message}' in:\n{output}")

    # Expect a run with every figure, and return it
    def passes(bench, name):
        status, output, figures = run(bench, CASES / bench / f"{name}.meas")
        ok = status == 0 and len(figures) == FIGURES[bench]
        tally.check(f"{bench}_{name}", ok, f"exit status {status}, {len(figures)} figures:\n{output}")
        return (figures, output) if ok else (None, output)

    # Read the recorded tt runs of the extracted cells
    good = {}
    for bench in FIGURES:
        good[bench], _ = passes(bench, "good")
    if good["dcoctl"]:
        figures = good["dcoctl"]
        base = measures(CASES / "dcoctl" / "good.meas")

        # Take the margin cycle by cycle, because the shortest replica and the longest need can fall in different cycles
        margins = []
        for cycle in ("a", "b", "c"):
            start = base[f"{cycle}_t_pc_fall"]
            settled = max(value for name, value in base.items() if name.startswith(f"{cycle}_pre_s"))
            margins.append((base[f"{cycle}_t_rep"] - start) / (settled - start))
        tally.check("dcoctl_good_margin", abs(min(margins) - figures["replica_margin"]) < 1e-5,
                    f"replica_margin is {figures['replica_margin']}, not the least replica over need of a cycle, "
                    f"{min(margins):.6g}")
        # The swapped-edge case of the second method needs a replica that clears in under half its timing
        tally.listed("dcoctl_good_clear_faster", figures["replica_clear_ps"] < figures["replica_ps"] / 2,
                     f"the replica clears in {figures['replica_clear_ps']} ps, not far faster than it times out",
                     "plan:test:control:replica_clear_half")
    if good["dcomode"]:
        tally.check("dcomode_good_no_miss", good["dcomode"]["capture_misses"] == 0, "the good run has capture misses")

    # Failing inputs of every script
    for bench, missing, garbled in (("dcoctl", "a_t_rep", "b_t_pc_rise"), ("dcoclk4", "fall_t_clkb2", "rise_low_clk3"),
                                    ("dcomode", "check3_d1", "ck_fall_low")):
        fails(bench, "missing_measure", f"the measure {missing} is missing", CASES / bench / "missing_measure.meas")
        fails(bench, "garbled", f"cannot read '{garbled}", CASES / bench / "garbled.meas")
        fails(bench, "missing_file", "cannot read the measures", CASES / bench / "absent.meas")
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        fails(bench, "no_signoff_dir", "run under signoff, which sets SIGNOFF_DIR", environment=environment)

    # Just past each check of the control script, and just inside the level one
    folder = CASES / "dcoctl"
    fails("dcoctl", "reset_before_out3", "b_t_pc_fall at 10.0240 ns is not after b_t_out3", folder / "reset_before_out3.meas")
    fails("dcoctl", "ready_not_last", "cycle b: rep arrives last", folder / "ready_not_last.meas")
    fails("dcoctl", "stop_pc_off_rail", "after EN_L fell, pc is at 0.132 V", folder / "stop_pc_off_rail.meas")
    fails("dcoctl", "stop_r_off_rail", "after EN_L fell, r is at 1.07 V", folder / "stop_r_off_rail.meas")
    passes("dcoctl", "stop_pc_near_rail")

    # A slower segment in both orders, and the short replica in cycle a and in cycle c
    if good["dcoctl"]:
        base = measures(folder / "good.meas")
        for segment in (0, 3):
            figures, output = passes("dcoctl", f"segment{segment}_slower")
            if figures:
                settled = max(value for name, value in base.items() if name.startswith(f"a_pre_s{segment}_"))
                expected = (settled - base["a_t_pc_fall"]) * 1e12 + PRECHARGE_SHIFT
                tally.check(f"dcoctl_segment{segment}_picked",
                            abs(figures["replica_needed_ps"] - expected) < SPREAD and f"for segment {segment}" in output,
                            f"replica_needed_ps is {figures['replica_needed_ps']}, not segment {segment}'s {expected:.3f}")
        for cycle in ("a", "c"):
            figures, _ = passes("dcoctl", f"replica_short_{cycle}")
            if figures:
                expected = (base[f"{cycle}_t_rep"] - base[f"{cycle}_t_pc_fall"]) * 1e12 + REPLICA_SHIFT
                tally.check(f"dcoctl_replica_short_{cycle}_picked", abs(figures["replica_ps"] - expected) < SPREAD,
                            f"replica_ps is {figures['replica_ps']}, not cycle {cycle}'s {expected:.3f}")

    # Just past each check of the clock script
    folder = CASES / "dcoclk4"
    fails("dcoclk4", "clk_before_pc", "rise_t_clk1 at 3.0490 ns is not after rise_t_pc", folder / "clk_before_pc.meas")
    fails("dcoclk4", "static_off_rail", "CLK0 is at 1.07 V while PC is low with D0 low", folder / "static_off_rail.meas")
    fails("dcoclk4", "dynamic_off_rail", "CLK3 is at 0.132 V while PC is low with D3 high", folder / "dynamic_off_rail.meas")
    passes("dcoclk4", "static_near_rail")
    if good["dcoclk4"]:
        base = measures(folder / "good.meas")
        for segment in (0, 3):
            figures, _ = passes("dcoclk4", f"segment{segment}_slower")
            if figures:
                fall = (base[f"fall_low_clk{segment}"] - base[f"fall_high_clk{segment}"]) * 1e12 + CLOCK_SHIFT
                lag = (base[f"fall_t_clkb{segment}"] - base[f"fall_t_clk{segment}"]) * 1e12 + LAG_SHIFT
                tally.check(f"dcoclk4_segment{segment}_picked",
                            abs(figures["clk_fall_ps"] - fall) < SPREAD and abs(figures["lag_fall_ps"] - lag) < SPREAD,
                            f"clk_fall_ps {figures['clk_fall_ps']} and lag_fall_ps {figures['lag_fall_ps']}, not "
                            f"segment {segment}'s {fall:.3f} and {lag:.3f}")

    # Just past each check of the mode script, and captures that miss
    folder = CASES / "dcomode"
    fails("dcomode", "change_before_closing", "close2_t_m2 at 5.6699 ns is not after close2_t_g",
          folder / "change_before_closing.meas")
    fails("dcomode", "level_off_rail", "check5_d2 is 1.07 V, within 10 % of neither rail", folder / "level_off_rail.meas")
    passes("dcomode", "level_near_rail")
    for name, check, mode in (("wrong_mode", 3, 2), ("not_thermometer", 6, -1)):
        figures, output = passes("dcomode", name)
        if figures:
            tally.check(f"dcomode_{name}_counted",
                        figures["capture_misses"] == 1 and figures[f"check{check}_mode"] == mode
                        and f"check {check}:" in output and "MISSED" in output,
                        f"capture_misses {figures['capture_misses']}, check{check}_mode {figures[f'check{check}_mode']}")

    print(f"control_cases: {tally.passed} passed, {tally.failed} failed", flush=True)
    return 0 if tally.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
