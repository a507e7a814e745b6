#!/usr/bin/env python3
# DCO slice testbench figures

import sys

from dco_run import main
from gates import FigureError

STAGES = 8

# Inner nodes y1 to y7 and OUT. Odd nodes are Type-B NAND outputs, even ones and OUT Type-A NOR outputs.
NODES = [str(index) for index in range(1, STAGES)] + ["_out"]

# Settled nodes must lie within this share of the supply from their rail
SETTLED = 0.1

CYCLES = (1, 2)


def report(text):
    print(f"dcoseg8: {text}", flush=True)


def node_name(node):
    return "OUT" if node == "_out" else f"y{node}"


def idle_high(node):
    return node == "_out" or int(node) % 2 == 0


def check_levels(run):
    # Evaluation leaves every Type-B node high and every Type-A node low, and the idle state is the reverse
    phases = [("fast_v", "after IN fell in static mode", False), ("slow_v", "after IN rose in static mode", True)]
    for cycle in CYCLES:
        phases.append((f"eval{cycle}_v", f"at the end of evaluation {cycle}", False))
        phases.append((f"pre{cycle}_v", f"at the end of pre-charge {cycle}", True))
    for prefix, when, idle in phases:
        for node in NODES:
            level = run.get(prefix + node)
            rail = run.supply if idle == idle_high(node) else 0.0
            if abs(level - rail) > SETTLED * run.supply:
                verb = "did not pre-charge" if prefix.startswith("pre") else "did not switch"
                raise FigureError(f"{node_name(node)} {verb}: {level:.3g} V {when}, expected {rail:g} V")


def crossing_times(run, prefix, what):
    # 50 % crossings of IN, y1 to y7 and OUT, each after the one before it
    names = ["_in"] + NODES
    times = [run.get(f"{prefix}_t{node}") for node in names]
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise FigureError(f"{what}: {node_name(names[index])} crosses 50 % at {times[index] * 1e9:.4f} ns, "
                              f"not after {'IN' if index == 1 else node_name(names[index - 1])} "
                              f"at {times[index - 1] * 1e9:.4f} ns")
    return times


def worst(first, second):
    return max(first, second)


def precharge(run, cycle):
    # From CLK falling at 50 % until the last node is back within 10 % of its idle level
    clock = run.get(f"pre{cycle}_t_clk")
    skew = run.get(f"pre{cycle}_t_clkb") - clock
    if skew <= 0:
        raise FigureError(f"pre-charge {cycle}: clkb rises at 50 % {-skew * 1e12:.1f} ps before CLK falls")
    settled = {}
    for node in NODES:
        moment = run.get(f"pre{cycle}_t{node}") - clock
        if moment <= 0:
            raise FigureError(f"pre-charge {cycle}: {node_name(node)} is idle {-moment * 1e12:.1f} ps before CLK falls")
        settled[node] = moment
    last = max(settled, key=settled.get)
    report(f"pre-charge {cycle}: " + ", ".join(f"{node_name(node)} {settled[node] * 1e12:.1f}" for node in NODES) +
           f" ps; last {node_name(last)}; clkb {skew * 1e12:.1f} ps after CLK")
    return settled[last], skew


def figures(run):
    found = {}

    # Static delays through all eight stages, and each stage on the evaluating edge
    fast = crossing_times(run, "fast", "static evaluating edge")
    slow = crossing_times(run, "slow", "static idle edge")
    fast_delay, slow_delay = fast[-1] - fast[0], slow[-1] - slow[0]
    found["fast_delay_ps"] = fast_delay * 1e12
    found["fast_stage_ps"] = fast_delay / STAGES * 1e12
    found["slow_delay_ps"] = slow_delay * 1e12
    found["slow_stage_ps"] = slow_delay / STAGES * 1e12
    found["slow_over_fast"] = slow_delay / fast_delay
    stages = [after - before for before, after in zip(fast, fast[1:])]
    report("static evaluating edge, stage by stage: " + ", ".join(f"{delay * 1e12:.1f}" for delay in stages) + " ps")

    # Evaluation in dynamic mode, the slower of the two cycles
    dynamic = [crossing_times(run, f"eval{cycle}", f"evaluation {cycle}") for cycle in CYCLES]
    found["dynamic_delay_ps"] = worst(*(times[-1] - times[0] for times in dynamic)) * 1e12

    # Headed first stage against the unheaded stages. Stages 2 to 7 make the inner stage delay, and the
    # unheaded NAND stages 3, 5 and 7 switch on the same edge as the headed one.
    inner = (fast[7] - fast[1]) / 6
    nands = [stages[index] for index in (2, 4, 6)]
    found["inner_stage_ps"] = inner * 1e12
    found["headed_stage_ps"] = stages[0] * 1e12
    found["unheaded_nand_stage_ps"] = sum(nands) / len(nands) * 1e12
    found["headed_over_unheaded"] = stages[0] / (sum(nands) / len(nands))
    found["in_slew_ps"] = (run.get("fast_in_low") - run.get("fast_in_high")) * 1e12

    # Pre-charge and clock skew, the worse of the two pre-charges that follow a full evaluation
    results = [precharge(run, cycle) for cycle in CYCLES]
    found["precharge_ps"] = worst(*(time for time, _ in results)) * 1e12
    skew = worst(*(skew for _, skew in results))
    found["clock_skew_ps"] = skew * 1e12
    found["clock_skew_over_stage"] = skew / inner
    found["clock_slew_ps"] = worst(*(run.get(f"pre{cycle}_clk_low") - run.get(f"pre{cycle}_clk_high") for cycle in CYCLES)) * 1e12

    # Lag of clkb behind CLK at the start of evaluation, where it delays the headed stage
    lags = [run.get(f"eval{cycle}_t_clkb") - run.get(f"eval{cycle}_t_clk") for cycle in CYCLES]
    if min(lags) <= 0:
        raise FigureError(f"clkb falls {-min(lags) * 1e12:.1f} ps before CLK rises")
    found["clock_evaluate_lag_ps"] = worst(*lags) * 1e12
    return found


def checked_figures(run):
    report(f"supply {run.supply:g} V")
    check_levels(run)
    return figures(run)


if __name__ == "__main__":
    sys.exit(main("dcoseg8", "Print the figures of the DCO slice testbench", checked_figures, report))
