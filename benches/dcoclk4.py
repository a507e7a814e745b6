#!/usr/bin/env python3
# DCO segment clock testbench figures

import sys

from dco_run import main
from gates import FigureError

SEGMENTS = range(4)

# After D0 and D1 fell, segments 0 and 1 are static and 2 and 3 dynamic
STATIC = {0: True, 1: True, 2: False, 3: False}
SETTLED = 0.1


def report(text):
    print(f"dcoclk4: {text}", flush=True)


def driver(run, name):
    # Edges at the slice pin, the delay from PC and the lag of the slice's clkb, for one clock or the reference
    found = {}
    found["fall"] = run.span(f"fall_low_{name}", f"fall_high_{name}", f"{name} falling")
    found["rise"] = run.span(f"rise_high_{name}", f"rise_low_{name}", f"{name} rising")
    found["fall_lag"] = run.span(f"fall_t_clkb{name.removeprefix('clk')}", f"fall_t_{name}", f"clkb behind {name} falling")
    found["rise_lag"] = run.span(f"rise_t_clkb{name.removeprefix('clk')}", f"rise_t_{name}", f"clkb behind {name} rising")
    return found


def figures(run):
    clocks = {}
    for segment in SEGMENTS:
        name = f"clk{segment}"
        clocks[segment] = driver(run, name)
        clocks[segment]["fall_path"] = run.span(f"fall_t_{name}", "fall_t_pc", f"PC falling to {name}")
        clocks[segment]["rise_path"] = run.span(f"rise_t_{name}", "rise_t_pc", f"PC rising to {name}")
    reference = driver(run, "ref")

    # Static segments hold their clock high while PC is low
    for segment, static in STATIC.items():
        level = run.get(f"static_v_clk{segment}")
        rail = run.supply if static else 0.0
        if abs(level - rail) > SETTLED * run.supply:
            raise FigureError(f"CLK{segment} is at {level:.3g} V while PC is low with D{segment} "
                              f"{'low' if static else 'high'}, expected {rail:g} V")

    found = {}
    for edge in ("fall", "rise"):
        worst = max(SEGMENTS, key=lambda segment: clocks[segment][edge])
        found[f"clk_{edge}_ps"] = clocks[worst][edge] * 1e12
        found[f"ref_{edge}_ps"] = reference[edge] * 1e12
        found[f"clk_{edge}_over_ref"] = clocks[worst][edge] / reference[edge]
        found[f"path_{edge}_ps"] = max(clocks[segment][f"{edge}_path"] for segment in SEGMENTS) * 1e12
        found[f"lag_{edge}_ps"] = max(clocks[segment][f"{edge}_lag"] for segment in SEGMENTS) * 1e12
        found[f"ref_lag_{edge}_ps"] = reference[f"{edge}_lag"] * 1e12
        report(f"CLK {edge}: {found[f'clk_{edge}_ps']:.1f} ps at CLK{worst} against {found[f'ref_{edge}_ps']:.1f} ps "
               f"from the sg13g2_inv_4, clkb {found[f'lag_{edge}_ps']:.1f} ps behind")
    found["in_rise_ps"] = run.span("fall_high_in", "fall_low_in", "driver input rising") * 1e12
    found["in_fall_ps"] = run.span("rise_low_in", "rise_high_in", "driver input falling") * 1e12
    return found


if __name__ == "__main__":
    sys.exit(main("dcoclk4", "Print the figures of the DCO segment clock testbench", figures, report))
