#!/usr/bin/env python3
# DCO control testbench figures

import sys

from dco_run import main
from gates import FigureError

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


def cycle_figures(run, cycle):
    found = {}
    found["reset"] = run.span(f"{cycle}_t_pc_fall", f"{cycle}_t_out3", f"cycle {cycle}, reset")
    found["replica"] = run.span(f"{cycle}_t_rep", f"{cycle}_t_pc_fall", f"cycle {cycle}, replica")

    # Clock path and pre-charge of each segment, both from the segment clock's fall
    needed = {}
    for segment in SEGMENTS:
        clock = run.span(f"{cycle}_t_clk{segment}", f"{cycle}_t_pc_fall", f"cycle {cycle}, CLK{segment}")
        settled = max(run.span(f"{cycle}_pre_s{segment}_{node}", f"{cycle}_t_clk{segment}",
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
    found["set"] = run.span(f"{cycle}_t_pc_rise", f"{cycle}_t_{last}", f"cycle {cycle}, set")
    found["pc_low"] = run.span(f"{cycle}_t_pc_rise", f"{cycle}_t_pc_fall", f"cycle {cycle}, PC low")
    found["replica_clear"] = run.span(f"{cycle}_t_rep_clear", f"{cycle}_t_pc_rise", f"cycle {cycle}, replica clear")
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
    found["start_ps"] = run.span("start_t_pc", "start_t_en", "start") * 1e12
    found["stop_reset_ps"] = run.span("stop_t_pc_fall", "stop_t_out3", "stop") * 1e12
    return found


if __name__ == "__main__":
    sys.exit(main("dcoctl", "Print the figures of the DCO control testbench", figures, report))
