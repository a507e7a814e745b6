#!/usr/bin/env python3
# DCO control recorded cases

import argparse
import re
import shutil
import sys
from pathlib import Path

from run_cases import CASES, CLOCK_SHIFT, LAG_SHIFT, PRECHARGE_SHIFT, REPLICA_SHIFT
from runs import BENCHES, CORNERS

GOOD = CASES / "second_method" / "good"
RECORDED = "# Recorded by signoff sim signoff/avdyn.toml on the extracted avd_dcoctl, avd_dcoclk4 and avd_dcomode"
DERIVED = f"{RECORDED} and derived by tests/control/derive_cases.py"
NOTHING_LISTED = "# Pending list of the recorded case: nothing listed\n"
GOOD_PENDING = "# Pending list of the recorded runs: the extracted cells meet every bound, so nothing is listed\n"

# A crossing moved just before the one it must follow, in s
JUST_BEFORE = 1e-12

# Levels just inside and just outside the 10 % band of a rail, as fractions of the supply
NEAR_RAIL = 0.09
OFF_RAIL = 0.11


def report(text):
    print(f"control_derive: {text}", flush=True)


class Recording:
    """One bench run at one corner: the lines of its post log and of its measure file."""

    def __init__(self, folder, bench):
        self.bench = bench
        self.post = (folder / "post.txt").read_text().splitlines()
        self.measures = (folder / f"{bench}.meas").read_text().splitlines()

    def write(self, folder, header, measures):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.txt").write_text("\n".join([header] + self.post[1:]) + "\n")
        if measures:
            (folder / f"{self.bench}.meas").write_text("\n".join(self.measures) + "\n")

    def figure(self, name):
        return float(self.post[self.find(self.post, name)].split("=")[1])

    def set_figure(self, name, value):
        self.post[self.find(self.post, name)] = f"{name} = {value:.6g}"

    def drop_figure(self, name):
        del self.post[self.find(self.post, name)]

    def measure(self, name):
        return float(self.measures[self.find(self.measures, name)].split("=")[1])

    def set_measure(self, name, value):
        self.replace_measure(name, f"{value:e}")

    def shift_measure(self, name, shift):
        self.set_measure(name, self.measure(name) + shift)

    def replace_measure(self, name, word):
        index = self.find(self.measures, name)
        self.measures[index] = re.sub(r"=(\s*)\S+$", lambda match: f"={match[1]}{word}", self.measures[index])

    def drop_measure(self, name):
        del self.measures[self.find(self.measures, name)]

    def garble_measure(self, name):
        # Cut the mantissa and add a stray word, as a truncated write would leave it
        word = self.measures[self.find(self.measures, name)].split("=")[1].strip()
        self.replace_measure(name, f"{word[:5]} x")

    @staticmethod
    def find(lines, name):
        found = [index for index, line in enumerate(lines) if re.match(rf"{name}\s*=", line)]
        if len(found) != 1:
            raise SystemExit(f"control_derive: {name} appears {len(found)} times, not once")
        return found[0]


def good_runs():
    return {(bench, corner): Recording(GOOD / "spec" / bench / corner, bench) for bench in BENCHES for corner in CORNERS}


def record_good(runs):
    # Take post.log as post.txt, because the repository ignores *.log files
    for bench in BENCHES:
        for corner in CORNERS:
            source = runs / bench / "spec" / bench / corner
            target = GOOD / "spec" / bench / corner
            report(f"recording {source}")
            target.mkdir(parents=True, exist_ok=True)
            # Write the run folder as $SIGNOFF_DIR, so that no path of the recording machine stays in the case
            text = (source / "post.log").read_text().replace(f"{source.resolve()}/", "$SIGNOFF_DIR/")
            (target / "post.txt").write_text(f"{RECORDED}; as run, with the run folder written as $SIGNOFF_DIR\n" + text)
            shutil.copy(source / f"{bench}.meas", target / f"{bench}.meas")
    (GOOD / "pending").write_text(GOOD_PENDING)


def write_runs(name, runs, note, corners=CORNERS, benches=BENCHES, pending=GOOD_PENDING, measures=True):
    folder = CASES / name
    if folder.exists():
        shutil.rmtree(folder)
    for bench in benches:
        for corner in corners:
            runs[bench, corner].write(folder / "spec" / bench / corner, f"{DERIVED}; {note}", measures)
    (folder / "pending").write_text(pending)
    report(f"wrote {folder.relative_to(CASES)}: {note}")


def doubled():
    runs = good_runs()
    for bench, corner, name in (("dcoctl", "tt", "replica_ps"), ("dcoctl", "ss", "set_rep_ps"),
                                ("dcoclk4", "tt", "clk_fall_ps"), ("dcoclk4", "ss", "lag_rise_ps"),
                                ("dcomode", "tt", "ck_rise_delay_ps"), ("dcomode", "tt", "ck_fall_ps")):
        run = runs[bench, corner]
        run.set_figure(name, 2 * run.figure(name))

    # Double the CLK0 driver's rise delay in the measures, which the second method reads
    run = runs["dcoclk4", "tt"]
    run.shift_measure("rise_t_clk0", run.measure("rise_t_clk0") - run.measure("rise_t_in"))
    write_runs("second_method/doubled", runs, "figures doubled: replica_ps at tt, set_rep_ps at ss, clk_fall_ps and "
               "the CLK0 rise delay at tt, lag_rise_ps at ss, ck_rise_delay_ps and ck_fall_ps at tt")


def swapped():
    runs = good_runs()
    run = runs["dcoctl", "tt"]
    run.set_figure("replica_ps", run.figure("replica_clear_ps"))
    run = runs["dcoclk4", "tt"]
    fall, rise = run.figure("lag_fall_ps"), run.figure("lag_rise_ps")
    run.set_figure("lag_fall_ps", rise)
    run.set_figure("lag_rise_ps", fall)

    # Swap the CLK0 driver's fall and rise delays
    run = runs["dcoclk4", "ss"]
    fall = run.measure("fall_t_clk0") - run.measure("fall_t_in")
    rise = run.measure("rise_t_clk0") - run.measure("rise_t_in")
    run.set_measure("fall_t_clk0", run.measure("fall_t_in") + rise)
    run.set_measure("rise_t_clk0", run.measure("rise_t_in") + fall)

    # Reverse D0 to D3 at check 0
    run = runs["dcomode", "tt"]
    bits = [run.measure(f"check0_d{k}") for k in range(4)]
    for k, value in enumerate(reversed(bits)):
        run.set_measure(f"check0_d{k}", value)
    write_runs("second_method/swapped", runs, "edges swapped: the replica's clearing edge for replica_ps and "
               "lag_fall_ps with lag_rise_ps at tt, the CLK0 driver's fall and rise delays at ss, D0 to D3 reversed "
               "at check 0 at tt")


def write_check(name, runs, note, bench, corners=CORNERS):
    # Bound cases hold the post logs only, and list nothing pending
    write_runs(f"check/{name}", runs, note, corners, [bench], NOTHING_LISTED, measures=False)


def check_cases():
    # Replica margin just past and just inside 1.2, each at one corner
    for name, value, corner in (("replica_margin_1199", 1.199, "tt"), ("replica_margin_1201", 1.201, "ss")):
        runs = good_runs()
        runs["dcoctl", corner].set_figure("replica_margin", value)
        write_check(name, runs, f"replica_margin {value} at {corner}", "dcoctl")

    # PC low time just past and just inside 220 ps
    for name, value, corner in (("pc_low_219", 219, "ss"), ("pc_low_221", 221, "tt")):
        runs = good_runs()
        runs["dcoctl", corner].set_figure("pc_low_ps", value)
        write_check(name, runs, f"pc_low_ps {value} at {corner}", "dcoctl")

    # Clock strength at 1.001 and 0.999 of the kit inverter, the fall at tt and the rise at ss
    for name, value in (("clk_over_ref_1001", 1.001), ("clk_over_ref_0999", 0.999)):
        runs = good_runs()
        for corner, edge, other in (("tt", "fall", "rise"), ("ss", "rise", "fall")):
            runs["dcoclk4", corner].set_figure(f"clk_{edge}_over_ref", value)
            runs["dcoclk4", corner].set_figure(f"clk_{other}_over_ref", 0.98)
        write_check(name, runs, f"clk_fall_over_ref {value} at tt and clk_rise_over_ref {value} at ss, "
                    f"the other edge 0.98", "dcoclk4")

    runs = good_runs()
    runs["dcomode", "tt"].set_figure("capture_misses", 1)
    write_check("capture_misses_1", runs, "capture_misses 1 at tt", "dcomode", corners=["tt"])

    runs = good_runs()
    runs["dcoctl", "tt"].drop_figure("replica_margin")
    write_check("no_replica_margin", runs, "replica_margin left out at tt", "dcoctl")


def bench_cases():
    cases = {bench: {} for bench in BENCHES}

    def case(bench, name):
        run = Recording(GOOD / "spec" / bench / "tt", bench)
        cases[bench][name] = run
        return run

    # Figure script inputs of the control cell
    case("dcoctl", "garbled").garble_measure("b_t_pc_rise")
    case("dcoctl", "missing_measure").drop_measure("a_t_rep")
    run = case("dcoctl", "ready_not_last")
    run.set_measure("b_t_out2_idle", run.measure("b_t_rep") - JUST_BEFORE)
    run = case("dcoctl", "reset_before_out3")
    run.set_measure("b_t_pc_fall", run.measure("b_t_out3") - JUST_BEFORE)
    for cycle in ("a", "c"):
        case("dcoctl", f"replica_short_{cycle}").shift_measure(f"{cycle}_t_rep", REPLICA_SHIFT * 1e-12)
    for segment in (0, 3):
        run = case("dcoctl", f"segment{segment}_slower")
        for line in list(run.measures):
            name = line.split("=")[0].strip()
            if name.startswith(f"a_pre_s{segment}_"):
                run.shift_measure(name, PRECHARGE_SHIFT * 1e-12)
    for name, node, level in (("stop_pc_near_rail", "pc", NEAR_RAIL), ("stop_pc_off_rail", "pc", OFF_RAIL),
                              ("stop_r_off_rail", "r", 1 - OFF_RAIL)):
        run = case("dcoctl", name)
        run.set_measure(f"stop_v_{node}", level * run.measure("supply"))

    # Figure script inputs of the segment clocks
    case("dcoclk4", "garbled").garble_measure("rise_low_clk3")
    case("dcoclk4", "missing_measure").drop_measure("fall_t_clkb2")
    run = case("dcoclk4", "clk_before_pc")
    run.set_measure("rise_t_clk1", run.measure("rise_t_pc") - JUST_BEFORE)
    for segment in (0, 3):
        run = case("dcoclk4", f"segment{segment}_slower")
        run.shift_measure(f"fall_low_clk{segment}", CLOCK_SHIFT * 1e-12)
        run.shift_measure(f"fall_t_clkb{segment}", LAG_SHIFT * 1e-12)
    for name, clock, level in (("static_near_rail", 0, 1 - NEAR_RAIL), ("static_off_rail", 0, 1 - OFF_RAIL),
                               ("dynamic_off_rail", 3, OFF_RAIL)):
        run = case("dcoclk4", name)
        run.set_measure(f"static_v_clk{clock}", level * run.measure("supply"))

    # Figure script inputs of the mode cell
    case("dcomode", "garbled").garble_measure("ck_fall_low")
    case("dcomode", "missing_measure").drop_measure("check3_d1")
    run = case("dcomode", "change_before_closing")
    run.set_measure("close2_t_m2", run.measure("close2_t_g") - JUST_BEFORE)
    for name, level in (("level_near_rail", 1 - NEAR_RAIL), ("level_off_rail", 1 - OFF_RAIL)):
        run = case("dcomode", name)
        run.set_measure("check5_d2", level * run.measure("supply"))
    run = case("dcomode", "wrong_mode")
    run.set_measure("check3_d2", run.measure("supply"))
    case("dcomode", "not_thermometer").set_measure("check6_d3", 0.0)

    # Write the good tt measures beside their cases
    for bench, named in cases.items():
        shutil.copy(GOOD / "spec" / bench / "tt" / f"{bench}.meas", CASES / bench / "good.meas")
        for name, run in named.items():
            (CASES / bench / f"{name}.meas").write_text("\n".join(run.measures) + "\n")
        report(f"wrote {bench}/good.meas and {len(named)} cases derived from it")


def main():
    parser = argparse.ArgumentParser(description="Record the good DCO control runs and derive the test cases from them")
    parser.add_argument("--runs", type=Path,
                        help="signoff sim output folders BENCH/spec/BENCH/CORNER to record as the good runs first "
                             "(default: derive from the good runs already recorded)")
    options = parser.parse_args()
    if options.runs:
        record_good(options.runs)
    doubled()
    swapped()
    check_cases()
    bench_cases()
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
