#!/usr/bin/env python3
# DCO control testbench figures

import argparse
import os
import sys

from gates import FigureError, read_measures

SEGMENTS = range(4)

# Slice nodes that pre-charge: Type-B NAND outputs fall, Type-A NOR outputs and OUT rise
NODES = [f"y{index}" for index in range(1, 8)] + ["out"]

# Cycles of the bench and the ready input that arrives last in each
CYCLES = {"a": "rep", "b": "out2_idle", "c": "out3_idle"}

# Levels that must hold at the end, after EN_L fell: PC and the replica low, R high
STOPPED = {"pc": False, "rep": False, "r": True}
SETTLED = 0.1


def report(text):
    print(f"dcoctl: {text}", flush=True)


class Run:
    def __init__(self, measures, path):
        self.measures = measures
        self.path = path
        self.supply = self.get("supply")
        if not 0.5 < self.supply < 2.0:
            raise FigureError(f"{path}: the supply is {self.supply} V")

    def get(self, name):
        if name not in self.measures:
            raise FigureError(f"{self.path}: the measure {name} is missing, so ngspice failed it or never ran it")
        return self.measures[name]


def after(run, later, earlier, what):
    # Time from one measured crossing to a later one, which must come after it
    span = run.get(later) - run.get(earlier)
    if span <= 0:
        raise FigureError(f"{what}: {later} at {run.get(later) * 1e9:.4f} ns is not after {earlier} at "
                          f"{run.get(earlier) * 1e9:.4f} ns")
    return span


def cycle_figures(run, cycle):
    found = {}
    found["reset"] = after(run, f"{cycle}_t_pc_fall", f"{cycle}_t_out3", f"cycle {cycle}, reset")
    found["replica"] = after(run, f"{cycle}_t_rep", f"{cycle}_t_pc_fall", f"cycle {cycle}, replica")

    # Clock path and pre-charge of each segment, both from the segment clock's fall
    needed = {}
    for segment in SEGMENTS:
        clock = after(run, f"{cycle}_t_clk{segment}", f"{cycle}_t_pc_fall", f"cycle {cycle}, CLK{segment}")
        settled = max(after(run, f"{cycle}_pre_s{segment}_{node}", f"{cycle}_t_clk{segment}",
                            f"cycle {cycle}, slice {segment} {node}") for node in NODES)
        found[f"clock_path_{segment}"] = clock
        found[f"precharge_{segment}"] = settled
        needed[segment] = clock + settled
    slowest = max(needed, key=needed.get)
    found["needed"] = needed[slowest]
    found["slowest"] = slowest

    # The last ready input sets PC
    last = CYCLES[cycle]
    arrivals = {name: run.get(f"{cycle}_t_{name}") for name in set(CYCLES.values())}
    latest = max(arrivals, key=arrivals.get)
    if latest != last:
        raise FigureError(f"cycle {cycle}: {latest} arrives last at {arrivals[latest] * 1e9:.4f} ns, not {last}, "
                          f"so the bench's timing is off")
    found["set"] = after(run, f"{cycle}_t_pc_rise", f"{cycle}_t_{last}", f"cycle {cycle}, set")
    found["pc_low"] = after(run, f"{cycle}_t_pc_rise", f"{cycle}_t_pc_fall", f"cycle {cycle}, PC low")
    found["replica_clear"] = after(run, f"{cycle}_t_rep_clear", f"{cycle}_t_pc_rise", f"cycle {cycle}, replica clear")
    report(f"cycle {cycle}: reset {found['reset'] * 1e12:.1f} ps, replica {found['replica'] * 1e12:.1f} ps against "
           f"{found['needed'] * 1e12:.1f} ps for segment {slowest}, set from {last} {found['set'] * 1e12:.1f} ps")
    return found


def check_stop(run):
    for node, high in STOPPED.items():
        level = run.get(f"stop_v_{node}")
        rail = run.supply if high else 0.0
        if abs(level - rail) > SETTLED * run.supply:
            raise FigureError(f"after EN_L fell, {node} is at {level:.3g} V, expected {rail:g} V")


def figures(run):
    cycles = {cycle: cycle_figures(run, cycle) for cycle in CYCLES}
    check_stop(run)
    found = {}
    found["reset_ps"] = max(one["reset"] for one in cycles.values()) * 1e12
    found["clock_path_ps"] = max(one[f"clock_path_{segment}"] for one in cycles.values() for segment in SEGMENTS) * 1e12
    found["precharge_ps"] = max(one[f"precharge_{segment}"] for one in cycles.values() for segment in SEGMENTS) * 1e12
    found["replica_ps"] = min(one["replica"] for one in cycles.values()) * 1e12
    found["replica_needed_ps"] = max(one["needed"] for one in cycles.values()) * 1e12
    found["replica_margin"] = min(one["replica"] / one["needed"] for one in cycles.values())
    for cycle, last in CYCLES.items():
        found[f"set_{last.removesuffix('_idle')}_ps"] = cycles[cycle]["set"] * 1e12
    found["pc_low_ps"] = cycles["a"]["pc_low"] * 1e12
    found["replica_clear_ps"] = max(one["replica_clear"] for one in cycles.values()) * 1e12
    found["start_ps"] = after(run, "start_t_pc", "start_t_en", "start") * 1e12
    found["stop_reset_ps"] = after(run, "stop_t_pc_fall", "stop_t_out3", "stop") * 1e12
    return found


def main():
    parser = argparse.ArgumentParser(description="Print the figures of the DCO control testbench")
    parser.add_argument("measures", nargs="?", help="the deck's measure file (default: $SIGNOFF_DIR/dcoctl.meas)")
    options = parser.parse_args()

    path = options.measures
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: give the measure file, or run under signoff, which sets SIGNOFF_DIR", flush=True)
            return 1
        path = os.path.join(folder, "dcoctl.meas")

    try:
        report(f"reading {path}")
        run = Run(read_measures(path), path)
        found = figures(run)
    except FigureError as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
