#!/usr/bin/env python3
# DML sizing study

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
CORNERS = {"tt": ("mos_tt", 1.2, 25.0), "ss": ("mos_ss", 1.08, 125.0)}
KIT_NAND = "sg13g2_nand2_1"
KIT_NOR = "sg13g2_nor2_1"

# Measure stage 3 (NAND) and stage 4 (NOR) of six
STAGES = 6
MEASURED = {"nand": 3, "nor": 4}

# Schedule in seconds, with edges as full-swing ramps
START = 0.5e-9
PHASE = {"tt": 3e-9, "ss": 5e-9}
PRECHARGE = 1e-9
LAUNCH = 0.2e-9
RAMP = 0.1e-9
MAX_STEP = 2e-12
POINT_BOUND = 400000

# Settling band, as a share of the supply
SETTLED = 0.05

# Widths in um, where series is the foot of avd_nor2af_1 or the header of avd_nand2bh_1 (0 where absent)
Sizing = namedtuple("Sizing", "evaluating clocked other series")
CURRENT = {"nor": Sizing(0.74, 0.74, 0.30, 0.0), "nand": Sizing(1.12, 0.74, 0.30, 0.0)}
CURRENT_SERIES = {"nor": 0.96, "nand": 1.24}
NDIFF_LIMIT = 0.96
PDIFF_LIMIT = 1.24

# Sweeps, where each "other" sweep also starts at the kit's minimum read from the models
SWEEPS = {
    "nor": {"evaluating": [0.48, 0.60, 0.74, 0.86, 0.96],
            "clocked": [0.30, 0.50, 0.74, 1.00, 1.24],
            "other": [0.22, 0.30, 0.45, 0.60],
            "series": [0.48, 0.60, 0.74, 0.86, 0.96]},
    "nand": {"evaluating": [0.60, 0.74, 0.90, 1.12, 1.24],
             "clocked": [0.30, 0.50, 0.74, 0.86, 0.96],
             "other": [0.22, 0.30, 0.45, 0.60],
             "series": [0.74, 0.90, 1.00, 1.12, 1.24]},
}
DEVICES = {
    "nor": {"evaluating": "MN0, MN1 pull-down", "clocked": "MP2 pre-charge",
            "other": "MP0, MP1 series pull-up", "series": "MN2 foot (avd_nor2af_1)"},
    "nand": {"evaluating": "MP0, MP1 pull-up", "clocked": "MN2 pre-discharge",
             "other": "MN0, MN1 series pull-down", "series": "MP2 header (avd_nand2bh_1)"},
}
CELLS = {"nor": "avd_nor2a_1", "nand": "avd_nand2b_1"}
SERIES_CELLS = {"nor": "avd_nor2af_1", "nand": "avd_nand2bh_1"}

COLUMNS = ["corner", "cell", "device", "width_um", "current", "s_f_ps", "s_w_ps", "ratio", "dynamic_ps",
           "pair_s_f_ps", "pair_s_w_ps", "precharge_ps", "precharge_stage", "cap_a_fF", "pair_static_fJ",
           "pair_cycle_fJ", "own_static_fJ", "own_cycle_fJ", "leakage_pW", "run"]

print_lock = threading.Lock()


class StudyError(Exception):
    pass


def report(text):
    with print_lock:
        print(f"sizing: {text}", flush=True)


# Kit files

class Kit:
    def __init__(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
        base = Path(pdk_root) / KIT
        tech = base / "libs.tech" / "ngspice"
        self.models = tech / "models"
        for path in (self.models / "cornerMOSlv.lib", self.models / "sg13g2_moslv_mod.lib"):
            if not path.is_file():
                raise StudyError(f"no model file {path}")
        self.spiceinit = spiceinit_text(read_text(tech / ".spiceinit"), pdk_root, self.models)
        self.minimum = minimum_width(read_text(self.models / "sg13g2_moslv_mod.lib"))
        cdl = base / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
        text = read_text(cdl)
        self.cells = {name: subcircuit(text, name, cdl) for name in (KIT_NAND, KIT_NOR)}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None


def spiceinit_text(kit_init, pdk_root, models):
    # Resolve the kit's OSDI lines, because its variables are not set in the run folder
    lines = [f"setcs sourcepath = ( $sourcepath {models} )"]
    for line in kit_init.splitlines():
        words = line.split(None, 1)
        if len(words) != 2 or words[0] != "osdi":
            continue
        module = words[1].strip().strip("'\"").replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
        if not Path(module).is_file():
            raise StudyError(f"the kit's .spiceinit loads {module}, which does not exist")
        lines.append(f"osdi '{module}'")
    if len(lines) == 1:
        raise StudyError("the kit's .spiceinit loads no OSDI module")
    return "\n".join(lines) + "\n"


def minimum_width(model_text):
    widths = {}
    for kind, parameters in re.findall(r"^\.subckt\s+sg13_lv_(nmos|pmos)\b[^\n]*\n\+([^\n]*)", model_text, re.M):
        found = re.search(r"\bwmin=([0-9.eE+-]+)", parameters)
        if found:
            widths[kind] = float(found.group(1)) * 1e6
    if sorted(widths) != ["nmos", "pmos"]:
        raise StudyError("the low-voltage MOS models give no wmin for both sg13_lv_nmos and sg13_lv_pmos")
    return round(max(widths.values()), 3)


def subcircuit(text, name, path):
    found = re.search(rf"^\.SUBCKT\s+{name}\s.*?^\.ENDS\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise StudyError(f"{path} holds no subcircuit {name}")
    return found.group(0)


# Schematics

def device(name, drain, gate, source, kind, width):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} m=1 w={width * 1000:.2f}n l=130.00n ng=1"


def nor_cell(name, sizing):
    bottom = "foot" if sizing.series else "VSS"
    lines = [f"* {name}: Type-A DML NOR2", f".SUBCKT {name} Y A B CLK VDD VSS",
             "*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B",
             device("MN0", "Y", "A", bottom, "nmos", sizing.evaluating),
             device("MN1", "Y", "B", bottom, "nmos", sizing.evaluating)]
    if sizing.series:
        lines.append(device("MN2", "foot", "CLK", "VSS", "nmos", sizing.series))
    lines += [device("MP0", "net1", "A", "VDD", "pmos", sizing.other),
              device("MP1", "Y", "B", "net1", "pmos", sizing.other),
              device("MP2", "Y", "CLK", "VDD", "pmos", sizing.clocked), ".ENDS"]
    return "\n".join(lines)


def nand_cell(name, sizing):
    top = "head" if sizing.series else "VDD"
    lines = [f"* {name}: Type-B DML NAND2", f".SUBCKT {name} Y A B CLK VDD VSS",
             "*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B",
             device("MP0", "Y", "A", top, "pmos", sizing.evaluating),
             device("MP1", "Y", "B", top, "pmos", sizing.evaluating)]
    if sizing.series:
        lines.append(device("MP2", "head", "CLK", "VDD", "pmos", sizing.series))
    lines += [device("MN0", "net1", "A", "VSS", "nmos", sizing.other),
              device("MN1", "Y", "B", "net1", "nmos", sizing.other),
              device("MN2", "Y", "CLK", "VSS", "nmos", sizing.clocked), ".ENDS"]
    return "\n".join(lines)


def for_ngspice(cdl):
    # Call the kit's MOS subcircuits with X, as ngspice takes M only for a model card
    return "\n".join("X" + line if line[:1] in "Mm" else line for line in cdl.splitlines())


# Decks

class Run:
    def __init__(self, name, corner, nor=None, nand=None):
        self.name = name
        self.corner = corner
        self.nor = nor
        self.nand = nand
        self.figures = None

    @property
    def kit(self):
        return self.nor is None

    def key(self):
        return (self.corner, self.nor, self.nand)


class Schedule:
    def __init__(self, corner):
        phase = PHASE[corner]
        self.fast = START
        self.slow = self.fast + phase
        self.evaluate = self.slow + phase
        self.precharge = self.evaluate + phase
        self.release = self.precharge + PRECHARGE
        self.launch = self.release + LAUNCH
        self.stop = self.launch + phase


def pwl(level, edges, supply):
    # Start at the given level and ramp to the other one at each edge time
    points = [(0.0, level)]
    for edge in edges:
        points.append((edge, level))
        level = supply - level
        points.append((edge + RAMP, level))
    return "pwl(" + " ".join(f"{when:.6g} {value:.6g}" for when, value in points) + ")"


def leakage_states(kind, series):
    # List static mode with any data and pre-charge with idle data, or every state where nothing can fight
    if kind == "nor":
        static = [(a, b, 1) for a in (0, 1) for b in (0, 1)]
        return static + ([(a, b, 0) for a in (0, 1) for b in (0, 1)] if series else [(0, 0, 0)])
    static = [(a, b, 0) for a in (0, 1) for b in (0, 1)]
    return static + ([(a, b, 1) for a in (0, 1) for b in (0, 1)] if series else [(1, 1, 1)])


def leakage_plan(run):
    plan = []
    for kind in ("nand", "nor"):
        sizing = getattr(run, kind)
        states = [(a, b, None) for a in (0, 1) for b in (0, 1)] if run.kit else leakage_states(kind, sizing.series)
        plan += [(kind, state) for state in states]
    return plan


def cell_names(run):
    if run.kit:
        return {"nand": KIT_NAND, "nor": KIT_NOR}
    return {kind: (SERIES_CELLS[kind] if getattr(run, kind).series else CELLS[kind]) + "_study"
            for kind in ("nand", "nor")}


def deck(run, kit):
    model, supply, temperature = CORNERS[run.corner]
    schedule = Schedule(run.corner)
    names = cell_names(run)
    lines = [f"* DML sizing chain {run.name}", f".lib cornerMOSlv.lib {model}", f".temp {temperature:g}", ""]
    if run.kit:
        lines += [for_ngspice(kit.cells[KIT_NAND]), for_ngspice(kit.cells[KIT_NOR])]
    else:
        lines += [for_ngspice(nand_cell(names["nand"], run.nand)), for_ngspice(nor_cell(names["nor"], run.nor))]

    # Supply, input and the two clocks
    edges = [schedule.fast, schedule.slow, schedule.evaluate, schedule.precharge, schedule.launch]
    clock_edges = [schedule.precharge, schedule.release]
    clocks = {"nor": pwl(supply, clock_edges, supply), "nand": pwl(0.0, clock_edges, supply)}
    lines += ["", f"vdd vdd 0 {supply}", f"vin y0 0 {pwl(supply, edges, supply)}"]
    if not run.kit:
        lines += [f"vclka clka 0 {clocks['nor']}", f"vclkb clkb 0 {clocks['nand']}"]

    # Alternate NAND and NOR, with B tied non-controlling to the stage's own rail
    for stage in range(1, STAGES + 1):
        kind = "nand" if stage % 2 else "nor"
        rail, clock, node = "vdd", ("clkb" if kind == "nand" else "clka"), f"y{stage - 1}"
        if stage == MEASURED[kind]:
            rail, clock, node = f"vdd{stage}", f"clk{stage}", f"a{stage}"
            lines += [f"vdd{stage} vdd{stage} 0 {supply}", f"va{stage} y{stage - 1} a{stage} 0"]
            if not run.kit:
                lines.append(f"vclk{stage} clk{stage} 0 {clocks[kind]}")
        tie = rail if kind == "nand" else "0"
        pins = f"y{stage} {node} {tie}" + ("" if run.kit else f" {clock}")
        lines.append(f"xs{stage} {pins} {rail} 0 {names[kind]}")

    # Lone cells held in each leakage state
    plan = leakage_plan(run)
    echoes = []
    for index, (kind, (a, b, clock)) in enumerate(plan):
        sources = [("vdd", 1), ("a", a), ("b", b)] + ([] if clock is None else [("clk", clock)])
        for pin, level in sources:
            lines.append(f"vl{index}_{pin} l{index}_{pin} 0 {level * supply:g}")
        pins = f"l{index}_y l{index}_a l{index}_b" + ("" if clock is None else f" l{index}_clk")
        lines.append(f"xl{index} {pins} l{index}_vdd 0 {names[kind]}")
        echoes.append(f'echo "leakage {index} ' + " ".join(f"$&vl{index}_{pin}#branch" for pin, _ in sources) + '"')

    vectors = []
    for stage in sorted(MEASURED.values()):
        vectors += [f"v(a{stage})", f"v(y{stage})", f"i(vdd{stage})", f"i(va{stage})"]
        if not run.kit:
            vectors += [f"v(clk{stage})", f"i(vclk{stage})"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "op", *echoes,
              f"stop after {POINT_BOUND}", f"tran 1p {schedule.stop:.6g} 0 {MAX_STEP:.6g}",
              f"if length(time) >= {POINT_BOUND}", f'echo "sizing_bound {POINT_BOUND}"', "quit 3", "end",
              "wrdata chain.txt " + " ".join(vectors), 'echo "sizing_done"', ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vectors, plan


# Reading results

def read_log(text, count):
    # Require each leakage index once, finite numbers and the end marker
    leakage = {}
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        lowered = line.strip().lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
            raise StudyError(f"line {number}: ngspice reports '{line.strip()}'")
        if not words:
            continue
        if words[0] == "sizing_bound":
            raise StudyError(f"line {number}: the transient reached the bound of {POINT_BOUND} time points")
        if words[0] == "sizing_done":
            done = True
        if words[0] != "leakage":
            continue
        try:
            index = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise StudyError(f"line {number}: cannot read '{line.strip()}'") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise StudyError(f"line {number}: cannot read '{line.strip()}'")
        if index in leakage:
            raise StudyError(f"line {number}: leakage state {index} is given twice")
        leakage[index] = values
    missing = [index for index in range(count) if index not in leakage]
    if missing or len(leakage) != count:
        raise StudyError(f"the log gives {len(leakage)} leakage states of {count}, missing {missing}")
    if not done:
        raise StudyError("the log has no sizing_done line, so the transient did not finish")
    return leakage


def read_waveform(path, names):
    text = read_text(path).splitlines()
    if not text or text[0].split() != names:
        raise StudyError(f"{path}: the header is '{text[0] if text else ''}', not '{' '.join(names)}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:]])
    except ValueError:
        raise StudyError(f"{path}: a line holds something that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names):
        raise StudyError(f"{path}: expected {len(names)} columns and at least 100 lines")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise StudyError(f"{path}: the numbers are not finite or time does not rise on every line")
    return {name: data[:, column] for column, name in enumerate(names)}


# Measurement helpers

def crossing(times, values, level, rising, start, end, what):
    # Take the last crossing in the window, so that a glitch before the real edge is passed over
    inside = np.nonzero((times >= start) & (times <= end))[0]
    if len(inside) < 2:
        raise StudyError(f"{what}: no time points between {start:.4g} and {end:.4g} s")
    before, after = values[inside[:-1]], values[inside[1:]]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    if len(hits) == 0:
        direction = "rises" if rising else "falls"
        raise StudyError(f"{what} never {direction} through {level:.4g} V between {start:.4g} and {end:.4g} s")
    first = inside[hits[-1]]
    share = (level - values[first]) / (values[first + 1] - values[first])
    return times[first] + share * (times[first + 1] - times[first])


def integral(times, values, start, end):
    inside = (times >= start) & (times <= end)
    return float(np.trapezoid(values[inside], times[inside]))


def settled(times, values, target, supply, when, what):
    level = float(np.interp(when, times, values))
    if abs(level - target) > SETTLED * supply:
        raise StudyError(f"{what} is at {level:.4g} V at {when:.4g} s, not settled at {target:.4g} V")


def worst(first, second):
    # Pick the larger of two (value, label) pairs, keeping the first on a tie
    return second if second[0] > first[0] else first


def stage_delay(wave, stage, output_rises, start, end, supply):
    times = wave["time"]
    middle = 0.5 * supply
    input_at = crossing(times, wave[f"v(a{stage})"], middle, not output_rises, start, end, f"input of stage {stage}")
    output_at = crossing(times, wave[f"v(y{stage})"], middle, output_rises, start, end, f"output of stage {stage}")
    settled(times, wave[f"v(y{stage})"], supply if output_rises else 0.0, supply, end, f"output of stage {stage}")
    return output_at - input_at


def measure(run, wave, leakage, plan):
    _, supply, _ = CORNERS[run.corner]
    schedule = Schedule(run.corner)
    times = wave["time"]
    figures = {}
    for kind, stage in MEASURED.items():
        # Y of the NAND rises on the evaluating edge, Y of the NOR falls
        rises = kind == "nand"
        result = {
            "s_f": stage_delay(wave, stage, rises, schedule.fast, schedule.slow, supply),
            "s_w": stage_delay(wave, stage, not rises, schedule.slow, schedule.evaluate, supply),
        }

        # Integrate the supply over each static wave, and the charge into A
        current = wave[f"i(vdd{stage})"]
        fast = -supply * integral(times, current, schedule.fast, schedule.slow)
        slow = -supply * integral(times, current, schedule.slow, schedule.evaluate)
        result["energy_static"] = 0.5 * (fast + slow)
        into_a_fast = integral(times, wave[f"i(va{stage})"], schedule.fast, schedule.slow)
        into_a_slow = integral(times, wave[f"i(va{stage})"], schedule.slow, schedule.evaluate)
        rise_charge, fall_charge = (into_a_slow, into_a_fast) if rises else (into_a_fast, into_a_slow)
        result["cap_a"] = 0.5 * (rise_charge - fall_charge) / supply

        if not run.kit:
            result.update(dynamic_figures(wave, stage, kind, schedule, supply))
        figures[kind] = result

    # Average the power of every source over the legal states
    for kind in MEASURED:
        powers = []
        for index, (owner, (a, b, clock)) in enumerate(plan):
            if owner != kind:
                continue
            levels = [1, a, b] + ([] if clock is None else [clock])
            currents = leakage[index]
            if len(currents) != len(levels):
                raise StudyError(f"leakage state {index} gives {len(currents)} currents, not {len(levels)}")
            powers.append(-sum(level * supply * value for level, value in zip(levels, currents)))
        figures[kind]["leakage"] = sum(powers) / len(powers)

    if not run.kit:
        figures["precharge"] = worst((figures["nand"]["precharge"], "NAND"), (figures["nor"]["precharge"], "NOR"))
    return figures


def dynamic_figures(wave, stage, kind, schedule, supply):
    times = wave["time"]
    clock = wave[f"v(clk{stage})"]
    output = wave[f"v(y{stage})"]
    middle = 0.5 * supply

    # End the pre-charge when Y is within 10 % of its idle rail
    nand = kind == "nand"
    settled(times, output, supply if nand else 0.0, supply, schedule.precharge, f"evaluated output of stage {stage}")
    clock_at = crossing(times, clock, middle, nand, schedule.precharge, schedule.release, f"CLK of stage {stage}")
    idle = 0.1 * supply if nand else 0.9 * supply
    idle_at = crossing(times, output, idle, not nand, schedule.precharge, schedule.release, f"pre-charge of stage {stage}")
    settled(times, output, 0.0 if nand else supply, supply, schedule.release, f"pre-charged output of stage {stage}")
    dynamic = stage_delay(wave, stage, nand, schedule.launch, schedule.stop, supply)

    # Count the CLK charge at VDD, as a driver draws it from its supply while the ideal source gets it back
    current = wave[f"i(vdd{stage})"]
    cycle = -supply * integral(times, current, schedule.precharge, schedule.stop)
    high = (schedule.precharge, schedule.release) if nand else (schedule.release, schedule.stop)
    clock_charge = -integral(times, wave[f"i(vclk{stage})"], *high)
    return {"dynamic": dynamic, "precharge": idle_at - clock_at, "energy_cycle": cycle + supply * clock_charge}


# Running

def run_one(run, kit, work, ngspice):
    folder = work / run.name
    folder.mkdir(parents=True, exist_ok=True)
    text, names, plan = deck(run, kit)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.spiceinit)
    for stale in ("chain.txt", "ngspice.log", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=err)
    except OSError as error:
        raise StudyError(f"cannot run {ngspice}: {error.strerror}") from None
    if result.returncode != 0:
        tail = "\n".join(read_text(folder / "ngspice.log").splitlines()[-8:])
        raise StudyError(f"ngspice exited with status {result.returncode} in {folder}:\n{tail}")
    try:
        # Scan standard error too, where ngspice puts some of its errors
        leakage = read_log(read_text(folder / "ngspice.log") + "\n" + read_text(folder / "ngspice.err"), len(plan))
        figures = measure(run, read_waveform(folder / "chain.txt", names), leakage, plan)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None
    return figures, time.monotonic() - started


def plan_runs(corners, minimum):
    runs = {}
    rows = []
    chains = []
    for corner in corners:
        kit_run = Run(f"{corner}_kit", corner)
        runs[kit_run.key()] = kit_run
        for kind in ("nor", "nand"):
            other_kind = "nand" if kind == "nor" else "nor"
            for factor, values in SWEEPS[kind].items():
                base = CURRENT[kind]._replace(series=CURRENT_SERIES[kind]) if factor == "series" else CURRENT[kind]
                if factor == "other":
                    values = sorted({minimum, *values})
                for width in values:
                    sizing = base._replace(**{factor: width})
                    candidate = Run(f"{corner}_{kind}_{factor}_{width:.2f}".replace(".", "p"), corner,
                                    **{kind: sizing, other_kind: CURRENT[other_kind]})
                    run = runs.setdefault(candidate.key(), candidate)
                    rows.append((corner, kind, factor, width, getattr(base, factor) == width, run))
            rows.append((corner, kind, "kit", None, False, kit_run))

        # Compare whole chains with the kit chain, also with both series networks at the kit minimum
        narrow = Run(f"{corner}_minimum_series", corner, nor=CURRENT["nor"]._replace(other=minimum),
                     nand=CURRENT["nand"]._replace(other=minimum))
        narrow = runs.setdefault(narrow.key(), narrow)
        current = runs[(corner, CURRENT["nor"], CURRENT["nand"])]
        chains.append((corner, "committed widths", current, kit_run))
        chains.append((corner, f"series networks at {minimum:.2f} um", narrow, kit_run))
        chains.append((corner, "kit cells", kit_run, kit_run))
    return list(runs.values()), rows, chains


def check_limits():
    for kind in ("nor", "nand"):
        for factor, values in SWEEPS[kind].items():
            ndiff = (kind == "nor") == (factor in ("evaluating", "series"))
            limit = NDIFF_LIMIT if ndiff else PDIFF_LIMIT
            if max(values) > limit + 1e-9:
                raise StudyError(f"the {kind} {factor} sweep goes past the {limit} um strip limit")


# Tables

def table_row(corner, kind, factor, width, current, run):
    figures = run.figures
    own = figures[kind]
    pair = (figures["nand"], figures["nor"])
    if factor == "kit":
        cell, device, shown = KIT_NOR if kind == "nor" else KIT_NAND, "kit cell", ""
    else:
        cell = SERIES_CELLS[kind] if factor == "series" else CELLS[kind]
        device, shown = DEVICES[kind][factor], f"{width:.2f}"
    precharge = figures.get("precharge")
    return {
        "corner": corner, "cell": cell, "device": device, "width_um": shown, "current": current,
        "s_f_ps": own["s_f"] * 1e12, "s_w_ps": own["s_w"] * 1e12, "ratio": own["s_w"] / own["s_f"],
        "pair_s_f_ps": 0.5e12 * (pair[0]["s_f"] + pair[1]["s_f"]),
        "pair_s_w_ps": 0.5e12 * (pair[0]["s_w"] + pair[1]["s_w"]),
        "dynamic_ps": own["dynamic"] * 1e12 if "dynamic" in own else None,
        "precharge_ps": precharge[0] * 1e12 if precharge else None,
        "precharge_stage": precharge[1] if precharge else "",
        "cap_a_fF": own["cap_a"] * 1e15,
        "pair_static_fJ": 0.5e15 * (pair[0]["energy_static"] + pair[1]["energy_static"]),
        "pair_cycle_fJ": 0.5e15 * (pair[0]["energy_cycle"] + pair[1]["energy_cycle"]) if precharge else None,
        "own_static_fJ": own["energy_static"] * 1e15,
        "own_cycle_fJ": own["energy_cycle"] * 1e15 if precharge else None,
        "leakage_pW": own["leakage"] * 1e12, "run": run.name,
    }


CHAIN_COLUMNS = ["corner", "chain", "pair_s_f_ps", "pair_s_w_ps", "precharge_ps", "pair_static_fJ", "pair_cycle_fJ",
                 "pair_leakage_pW", "dynamic_vs_kit", "static_vs_kit", "cycle_vs_kit", "leakage_vs_kit", "run"]


def chain_row(corner, name, run, kit_run):
    def pair(figures, name):
        return 0.5 * (figures["nand"][name] + figures["nor"][name])

    figures, kit_figures = run.figures, kit_run.figures
    dml = not run.kit
    kit_static = pair(kit_figures, "energy_static")

    # A kit stage's cycle is one rising and one falling transition
    return {
        "corner": corner, "chain": name, "pair_s_f_ps": pair(figures, "s_f") * 1e12,
        "pair_s_w_ps": pair(figures, "s_w") * 1e12,
        "precharge_ps": figures["precharge"][0] * 1e12 if dml else None,
        "pair_static_fJ": pair(figures, "energy_static") * 1e15,
        "pair_cycle_fJ": pair(figures, "energy_cycle") * 1e15 if dml else None,
        "pair_leakage_pW": pair(figures, "leakage") * 1e12,
        "dynamic_vs_kit": pair(figures, "dynamic") / pair(kit_figures, "s_f") if dml else None,
        "static_vs_kit": pair(figures, "energy_static") / kit_static,
        "cycle_vs_kit": pair(figures, "energy_cycle") / (2 * kit_static) if dml else None,
        "leakage_vs_kit": pair(figures, "leakage") / pair(kit_figures, "leakage"),
        "run": run.name,
    }


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def chain_markdown(rows):
    lines = ["### Chains against the kit chain", "",
             "| corner | chain | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | static (fJ) | cycle (fJ) "
             "| leakage (pW) | dynamic / kit | static / kit | cycle / kit | leakage / kit |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['chain']} | {number(row['pair_s_f_ps'], 1)} "
                     f"| {number(row['pair_s_w_ps'], 1)} | {number(row['precharge_ps'], 1)} "
                     f"| {number(row['pair_static_fJ'], 2)} | {number(row['pair_cycle_fJ'], 2)} "
                     f"| {number(row['pair_leakage_pW'], 1)} | {number(row['dynamic_vs_kit'], 3)} "
                     f"| {number(row['static_vs_kit'], 3)} | {number(row['cycle_vs_kit'], 3)} "
                     f"| {number(row['leakage_vs_kit'], 3)} |")
    return "\n".join(lines + [""])


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def markdown(rows, corner, kind):
    _, supply, temperature = CORNERS[corner]
    lines = [f"### {CELLS[kind]} at {corner} ({supply:g} V, {temperature:g} C)", "",
             "| device | width (um) | s_f (ps) | s_w (ps) | s_w/s_f | dynamic (ps) | pair s_f (ps) | pair s_w (ps) "
             "| pre-charge (ps) | A (fF) | static (fJ) | cycle (fJ) | leakage (pW) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    for row in rows:
        if row["corner"] != corner or (row["cell"] not in (CELLS[kind], SERIES_CELLS[kind])
                                       and row["cell"] != (KIT_NOR if kind == "nor" else KIT_NAND)):
            continue
        width = row["width_um"] + (" *" if row["current"] else "")
        device = row["device"] if row["device"] != "kit cell" else row["cell"]
        precharge = "" if row["precharge_ps"] is None else f"{row['precharge_ps']:.1f} ({row['precharge_stage']})"
        lines.append(f"| {device} | {width} | {number(row['s_f_ps'], 1)} | {number(row['s_w_ps'], 1)} "
                     f"| {number(row['ratio'], 2)} | {number(row['dynamic_ps'], 1)} | {number(row['pair_s_f_ps'], 1)} "
                     f"| {number(row['pair_s_w_ps'], 1)} | {precharge} | {number(row['cap_a_fF'], 2)} "
                     f"| {number(row['pair_static_fJ'], 2)} | {number(row['pair_cycle_fJ'], 2)} "
                     f"| {number(row['leakage_pW'], 1)} |")
    lines += ["", "\\* width of the committed schematic", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Sweep the device widths of the DML NOR2 and NAND2 in a chain")
    parser.add_argument("--out", required=True, help="folder for the CSV and, unless --work is given, the runs")
    parser.add_argument("--work", help="folder for one run folder per deck (default OUT/runs)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    parser.add_argument("--corners", default="tt,ss", help="comma-separated corners out of tt and ss")
    parser.add_argument("--ngspice", default="ngspice", help="the simulator")
    options = parser.parse_args()
    started = time.monotonic()

    try:
        corners = options.corners.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise StudyError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        check_limits()
        kit = Kit()
        report(f"kit minimum device width {kit.minimum:.2f} um (wmin of sg13_lv_nmos and sg13_lv_pmos)")
        runs, rows, chains = plan_runs(corners, kit.minimum)
    except StudyError as error:
        report(f"FAILED: {error}")
        return 1

    out = Path(options.out)
    work = Path(options.work) if options.work else out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    report(f"{len(runs)} runs on {options.jobs} jobs in {work}")

    # Run every deck and keep every failure
    failures = []
    finished = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        pending = {pool.submit(run_one, run, kit, work, options.ngspice): run for run in runs}
        for future in concurrent.futures.as_completed(pending):
            run = pending[future]
            finished += 1
            try:
                run.figures, seconds = future.result()
                report(f"[{finished}/{len(runs)}] {run.name} done in {seconds:.1f} s")
            except StudyError as error:
                failures.append(f"{run.name}: {error}")
                report(f"[{finished}/{len(runs)}] {run.name} FAILED: {error}")
    if failures:
        report(f"FAILED: {len(failures)} of {len(runs)} runs gave no result, so no table is written")
        return 1

    table = [table_row(*row) for row in rows]
    chain_table = [chain_row(*chain) for chain in chains]
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "sizing.csv", COLUMNS, table)
    write_csv(out / "chains.csv", CHAIN_COLUMNS, chain_table)

    for corner in corners:
        for kind in ("nor", "nand"):
            print(markdown(table, corner, kind), flush=True)
    print(chain_markdown(chain_table), flush=True)
    report(f"wrote {out / 'sizing.csv'} and {out / 'chains.csv'}")
    report(f"{len(runs)} runs on {options.jobs} jobs in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
