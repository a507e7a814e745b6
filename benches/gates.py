#!/usr/bin/env python3
# Gates testbench figures

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Stages measured. Four stages shape the ideal input edge, and the stages after the window see the chain's end.
WINDOW = (5, 12)

# Settled outputs must lie within this share of the supply from their rail
SETTLED = 0.1

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)(?:\s+(?:from|at)=.*)?\s*")


class FigureError(Exception):
    pass


def report(text):
    print(f"gates: {text}", flush=True)


def read_measures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read the measures {path}: {error.strerror}") from None
    measures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'")
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is {word}")
        if name in measures:
            raise FigureError(f"{path}:{number}: {name} is measured twice")
        measures[name] = value
    if not measures:
        raise FigureError(f"{path} holds no measures")
    return measures


class Run:
    """The measures of one run by name, with its supply."""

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


class Chain(Run):
    """The measures of one run, by name and stage. Its length is the number of stages with a static level."""

    def __init__(self, measures, path):
        super().__init__(measures, path)
        self.stages = 0
        while f"dml_rise_v{self.stages + 1}" in measures:
            self.stages += 1
        if self.stages < 4:
            raise FigureError(f"{path}: the chain has {self.stages} stages")

    def stage(self, prefix, index):
        return self.get(f"{prefix}{index}")


def cell_name(chain, index):
    if chain == "dml":
        return "avd_nand2b_1" if index % 2 else "avd_nor2a_1"
    return "sg13g2_nand2_1" if index % 2 else "sg13g2_nor2_1"


def check_window(chain, first, last):
    if first < 2:
        raise FigureError(f"the window starts at stage {first}, but stage 1 is driven by the ideal source")
    if last >= chain.stages:
        raise FigureError(f"the window ends at stage {last}, past stage {chain.stages - 1}, "
                          f"the last loaded stage of the {chain.stages}-stage chain")
    if last < first or (last - first + 1) % 2:
        raise FigureError(f"the window {first} to {last} must hold as many NAND stages as NOR stages")


def check_levels(chain):
    # The NANDs (odd stages) sit low after a rising chain input, and the NORs high
    phases = [
        ("dml_rise_v", "dml", "after the chain input rose in static mode", False),
        ("dml_fall_v", "dml", "after the chain input fell in static mode", True),
        ("kit_rise_v", "kit", "after the chain input rose", False),
        ("kit_fall_v", "kit", "after the chain input fell", True),
        ("eval_v", "dml", "at the end of evaluation", True),
        ("pre_v", "dml", "at the end of pre-charge", False),
    ]
    for prefix, name, when, odd_high in phases:
        for index in range(1, chain.stages + 1):
            level = chain.stage(prefix, index)
            rail = chain.supply if odd_high == (index % 2 == 1) else 0.0
            if abs(level - rail) > SETTLED * chain.supply:
                verb = "did not evaluate" if prefix == "eval_v" else "did not switch"
                raise FigureError(f"stage {index} ({cell_name(name, index)}) of the {name} chain {verb}: "
                                  f"{level:.3g} V {when}, expected {rail:g} V")


def stage_delay(chain, prefix, first, last, what):
    # Stage delay: from the window's input to its output at 50 % of the supply, over the window's stages
    times = [chain.stage(prefix, index) for index in range(first - 1, last + 1)]
    for index, (before, after) in enumerate(zip(times, times[1:]), start=first):
        if after <= before:
            raise FigureError(f"{what}: stage {index} crosses 50 % at {after * 1e9:.4f} ns, "
                              f"not after stage {index - 1} at {before * 1e9:.4f} ns")
    return (times[-1] - times[0]) / (last - first + 1)


def worst_edge(first_edge, second_edge):
    return max(first_edge, second_edge)


def mean(values):
    return sum(values) / len(values)


def figures(chain, first, last):
    window = range(first, last + 1)
    supply = chain.supply
    found = {}

    # Delays. The fast edge is the chain input falling, where every DML stage switches on its evaluating
    # network, and the slow edge is the input rising. The kit's stage delay is its worse input edge.
    slow = stage_delay(chain, "dml_rise_t", first, last, "DML chain, input rising")
    fast = stage_delay(chain, "dml_fall_t", first, last, "DML chain, input falling")
    dynamic = stage_delay(chain, "eval_t", first, last, "DML chain, evaluation")
    kit_rise = stage_delay(chain, "kit_rise_t", first, last, "kit chain, input rising")
    kit_fall = stage_delay(chain, "kit_fall_t", first, last, "kit chain, input falling")
    kit = worst_edge(kit_rise, kit_fall)
    found["dml_fast_delay_ps"] = fast * 1e12
    found["dml_slow_delay_ps"] = slow * 1e12
    found["dml_slow_over_fast"] = slow / fast
    found["dml_dynamic_delay_ps"] = dynamic * 1e12
    found["kit_in_rise_delay_ps"] = kit_rise * 1e12
    found["kit_in_fall_delay_ps"] = kit_fall * 1e12
    found["kit_delay_ps"] = kit * 1e12

    # Static energy per transition: half the VDD charge of one rising and one falling chain input, times
    # the supply. Dynamic energy per cycle: the VDD charge of a whole cycle, plus the charge into CLK while
    # its driver holds it high.
    def static_energy(name):
        return supply * mean([(chain.stage(f"{name}_rise_q", index) + chain.stage(f"{name}_fall_q", index)) / 2
                              for index in window])

    dml_static = static_energy("dml")
    kit_static = static_energy("kit")
    clock = supply * mean([chain.stage("clock_q", index) for index in window])
    dml_dynamic = supply * mean([chain.stage("cycle_q", index) for index in window]) + clock
    for name, value in (("DML static", dml_static), ("kit", kit_static), ("DML dynamic", dml_dynamic),
                        ("CLK pin", clock)):
        if value <= 0:
            raise FigureError(f"the {name} energy per stage is {value * 1e15:.4g} fJ, so the window drew no charge")
    found["dml_static_energy_fJ"] = dml_static * 1e15
    found["dml_dynamic_energy_fJ"] = dml_dynamic * 1e15
    found["dml_clock_energy_fJ"] = clock * 1e15
    found["kit_energy_fJ"] = kit_static * 1e15

    # Leakage: VDD current at an operating point in static mode, times the supply
    leakage = {}
    for name in ("dml", "kit"):
        for state in ("low", "high"):
            value = supply * mean([chain.stage(f"{name}_{state}_i", index) for index in window])
            if value <= 0:
                raise FigureError(f"the {name} leakage with the input {state} is {value * 1e12:.4g} pW")
            leakage[name, state] = value
            found[f"{name}_leakage_in_{state}_pW"] = value * 1e12

    # Fight: from the stage's CLK edge at 50 % until its input is back within 10 % of its idle rail. Its
    # energy is the VDD charge of the pre-charge less that of the same output edge in static mode, times
    # the supply. Its current is the peak in the network that fights the clocked device.
    durations, energies, peaks = [], [], []
    for index in window:
        duration = chain.stage("idle_t", index - 1) - chain.stage("clock_t", index)
        energy = supply * (chain.stage("pre_q", index) - chain.stage("dml_rise_q", index))
        peak = chain.stage("fight_i", index)
        report(f"stage {index} ({cell_name('dml', index)}): fight {duration * 1e12:.1f} ps, "
               f"{energy * 1e15:.3f} fJ, peak {peak * 1e6:.1f} uA")
        durations.append(duration)
        energies.append(energy)
        peaks.append(peak)
    found["fight_ps"] = max(durations) * 1e12
    found["fight_energy_fJ"] = mean(energies) * 1e15
    found["fight_peak_uA"] = max(peaks) * 1e6

    # Ratios of the specification. The kit's energy for one rising and one falling transition is
    # twice its energy per transition.
    found["dynamic_delay_vs_kit"] = dynamic / kit
    found["static_energy_vs_kit"] = dml_static / kit_static
    found["leakage_vs_kit"] = (leakage["dml", "low"] + leakage["dml", "high"]) / \
        (leakage["kit", "low"] + leakage["kit", "high"])
    found["dynamic_energy_vs_kit"] = dml_dynamic / (2 * kit_static)
    return found


def main():
    parser = argparse.ArgumentParser(description="Print the figures of the gates testbench")
    parser.add_argument("measures", nargs="?", help="the deck's measure file (default: $SIGNOFF_DIR/gates.meas)")
    parser.add_argument("--window", nargs=2, type=int, metavar=("FIRST", "LAST"), default=WINDOW,
                        help=f"stages to measure over (default: {WINDOW[0]} to {WINDOW[1]})")
    options = parser.parse_args()

    path = options.measures
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: give the measure file, or run under signoff, which sets SIGNOFF_DIR", flush=True)
            return 1
        path = os.path.join(folder, "gates.meas")

    first, last = options.window
    try:
        report(f"reading {path}")
        chain = Chain(read_measures(path), path)
        report(f"{chain.stages} stages at {chain.supply:g} V, window {first} to {last}")
        check_window(chain, first, last)
        check_levels(chain)
        found = figures(chain, first, last)
    except FigureError as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
