#!/usr/bin/env python3
# DCO control second-method checks

import argparse
import math
import os
import re
import sys
import tempfile
import time
from pathlib import Path

from runs import (CONFIG, ROOT, CheckError, add_selection, figure, load, read_figures, read_measures,
                  recorded_benches, run_benches)

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The kit's device model takes 0.34 um where a netlist gives no length
DEFAULT_LENGTH = 0.34e-6
MIN_LENGTH = 0.13e-6

# Bounds, as fractions of the bench's figure. A factor of two is -50 % or +100 %, and each bound is set below that.
# The kit's own sg13g2_inv_4 in the dcoclk4 bench falls 17 % slower than its Liberty, at the same input and load
# as CLK0's driver, because that input is a NOR2 output with a slow tail and the load is the slice's pin, so the
# driver gets 25 %. The slice's clock inverter also drives its own wiring (about 4 fF beside 6.4 fF of gates in
# the extracted slice), which the second method leaves out, so the lag comes out 20 to 35 % short.
DRIVER_BOUND = 0.25
LAG_BOUND = 0.40
CONTROL_BOUND = 0.40
CK_BOUND = 0.25

# The driver's two delays and the two lags differ by 20 to 50 %, less than their bounds, so a swapped edge is
# caught by the ratio of the two edges
EDGE_RATIO_BOUND = 0.20

# Take the Liberty reader of the characteriser's check and the table look-up of the gates check
LIBERTY = load("char_second_method", ROOT / "tests" / "char" / "second_method.py")
TABLES = load("gates_second_method", ROOT / "tests" / "gates" / "second_method.py")


def report(text):
    print(f"control_second_method: {text}", flush=True)


# Netlists

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text, what):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise CheckError(f"{what} is '{text}', not a number")
    try:
        return float(match[1]) * UNITS.get(match[2], 1.0)
    except ValueError:
        raise CheckError(f"{what} is '{text}', not a number") from None


class Device:
    def __init__(self, words, path):
        if len(words) < 6:
            raise CheckError(f"{path}: cannot read the device '{' '.join(words)}'")
        self.name = words[0].upper().removeprefix("X") if words[0].upper().startswith("XM") else words[0].upper()
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values:
            raise CheckError(f"{path}: {words[0]} gives no width")
        self.width = number(values["w"], f"{path}: w of {words[0]}") * number(values.get("m", "1"), f"m of {words[0]}")
        self.length = number(values["l"], f"{path}: l of {words[0]}") if "l" in values else None

    def effective_width(self):
        return self.width * MIN_LENGTH / (self.length or DEFAULT_LENGTH)

    def gate_area(self):
        # Gate capacitance in units of a minimum-length width
        return self.width * (self.length or DEFAULT_LENGTH) / MIN_LENGTH


def read_netlist(path, names):
    """Devices of the named subcircuits of a CDL or SPICE netlist, by subcircuit and device name."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1] if words[1] in names else None
            if current:
                cells[current] = {}
        elif head == ".ends":
            current = None
        elif current and head[0] in "mx":
            device = Device(words, path)
            cells[current][device.name] = device
    missing = [name for name in names if name not in cells]
    if missing:
        raise CheckError(f"{path} holds no subcircuit {', '.join(missing)}")
    return cells


def cell_netlist(cell):
    return read_netlist(ROOT / "cells" / f"{cell}.cdl", [cell])[cell]


def kit_netlist(names):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    return read_netlist(Path(pdk_root) / KIT_SPICE, names)


def gate_area(devices, net):
    return sum(device.gate_area() for device in devices.values() if device.gate == net)


def path_width(devices, stack):
    """Width of a pull path: parallel devices add, and series positions add as conductances."""
    try:
        return 1 / sum(1 / sum(devices[name].effective_width() for name in position) for position in stack)
    except KeyError as error:
        raise CheckError(f"the netlist has no device {error}") from None


def deck_parameters(bench):
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if re.fullmatch(r"[-+0-9.eE]+[fpnum]?", value):
                    found[name] = number(value, f"{path}: {name}")
    return found


def deck_parameter(parameters, name, bench):
    if name not in parameters:
        raise CheckError(f"benches/{bench}.sp sets no .param {name}")
    return parameters[name]


# Liberty

class Library:
    """Kit and project Liberty of one corner, with the deck's 20 to 80 % edges converted to the library's slews."""

    def __init__(self, corner):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
        self.paths = {
            "kit": Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner],
            "avdyn": ROOT / "views" / f"avdyn_{corner}.lib",
        }
        self.libraries = {}
        for name, path in self.paths.items():
            report(f"reading {path}")
            self.libraries[name] = LIBERTY.read_liberty(path)
        self.thresholds()

    def thresholds(self):
        library, path = self.libraries["kit"], self.paths["kit"]
        for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                     "output_threshold_pct_fall"):
            if LIBERTY.attribute_number(library, name, path) != 50:
                raise CheckError(f"{path}: {name} is not 50, but the benches time their delays at 50 %")
        self.derate = LIBERTY.attribute_number(library, "slew_derate_from_library", path)
        self.span = {}
        for edge in ("rise", "fall"):
            lower = LIBERTY.attribute_number(library, f"slew_lower_threshold_pct_{edge}", path)
            upper = LIBERTY.attribute_number(library, f"slew_upper_threshold_pct_{edge}", path)
            self.span[edge] = (upper - lower) / 60
        report(f"kit slews: 20 to 80 % times {self.span['rise']:.3g} (rise) and {self.span['fall']:.3g} (fall), "
               f"derated by {self.derate:g}")

    def to_index(self, slew, rising):
        # A 20 to 80 % time of a ramp, as the library's table index in ns
        return slew * self.span["rise" if rising else "fall"] / self.derate * 1e9

    def from_table(self, value, rising):
        return value * 1e-9 * self.derate / self.span["rise" if rising else "fall"]

    def cell(self, name):
        source = "avdyn" if name.startswith("avd_") else "kit"
        library, path = self.libraries[source], self.paths[source]
        return library, LIBERTY.only_child(library, "cell", name, path), path

    def arc(self, name, pin, output_rises, input_slew, load):
        """Delay and 20 to 80 % output edge of a kit cell, in s, at a 20 to 80 % input edge and a load in F."""
        library, cell, path = self.cell(name)
        output = LIBERTY.only_child(cell, "pin", "Y", path)
        timing = LIBERTY.related_group(output, "timing", pin, path)
        edge = "rise" if output_rises else "fall"
        index = self.to_index(input_slew, not output_rises)
        delay = TABLES.table_value(library, timing, f"cell_{edge}", index, load * 1e12, path) * 1e-9
        slew = self.from_table(TABLES.table_value(library, timing, f"{edge}_transition", index, load * 1e12, path),
                               output_rises)
        return delay, slew

    def capacitance(self, name, pin, rising=None):
        _, cell, path = self.cell(name)
        group = LIBERTY.only_child(cell, "pin", pin, path)
        key = {None: "capacitance", True: "rise_capacitance", False: "fall_capacitance"}[rising]
        return LIBERTY.attribute_number(group, key, path) * 1e-12


class Gates:
    """Gate capacitance of a minimum-length width, from the kit inverter's pin and its devices."""

    def __init__(self, library, kit):
        devices = kit["sg13g2_inv_1"]
        self.per_width = library.capacitance("sg13g2_inv_1", "A") / sum(device.gate_area() for device in devices.values())
        report(f"gate capacitance {self.per_width * 1e9:.3f} fF/um, from the pin A of sg13g2_inv_1")

    def load(self, area):
        return area * self.per_width


def compare(name, measured, second, bound, unit="ps", scale=1e12):
    second *= scale
    error = (second - measured) / measured
    verdict = "ok" if abs(error) <= bound else "FAILED"
    report(f"  {name}: bench {measured:.5g} {unit}, second method {second:.5g} {unit}, "
           f"{error * 100:+.2f} % (bound {bound * 100:.0f} %) {verdict}")
    return verdict == "ok"


# Segment clocks

def check_clocks(corner, folder, recorded, library, gates, kit):
    report(f"dcoclk4 {corner}: the clock driver against sg13g2_inv_4, the slice's clock inverter against the kit's")
    figures = read_figures(folder / corner, recorded)
    measures = read_measures(folder / corner / "dcoclk4.meas")
    parameters = deck_parameters("dcoclk4")
    cell = cell_netlist("avd_dcoclk4")
    slice_devices = cell_netlist("avd_dcoseg8")
    results = []

    def get(name):
        if name not in measures:
            raise CheckError(f"{folder / corner / 'dcoclk4.meas'} holds no {name}")
        return measures[name]

    # Scale the kit driver to the devices of CLK0's driver, and load it with the slice's pin and the wire
    scale = {}
    for rising, kind, kit_name in ((True, "MP", "XP0"), (False, "MN", "XN0")):
        own = sum(device.effective_width() for device in cell.values() if device.drain == "CLK0" and device.name.startswith(kind))
        scale[rising] = kit["sg13g2_inv_4"][kit_name].effective_width() / own
    c_clk = deck_parameter(parameters, "c_clk", "dcoclk4")
    delays = {}
    for rising, edge, input_edge in ((False, "fall", "rise"), (True, "rise", "fall")):
        load = library.capacitance("avd_dcoseg8", "CLK", rising) + c_clk
        slew = figure(figures, f"in_{input_edge}_ps", folder / corner) * 1e-12
        delay, transition = library.arc("sg13g2_inv_4", "A", rising, slew, load * scale[rising])
        report(f"  CLK {edge}: input edge {slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF, drive scale {scale[rising]:.3f}")
        results.append(compare(f"clk_{edge}_ps", figure(figures, f"clk_{edge}_ps", folder / corner), transition,
                               DRIVER_BOUND))
        measured = get(f"{edge}_t_clk0") - get(f"{edge}_t_in")
        results.append(compare(f"driver_{edge}_delay_ps ({edge}_t_clk0 - {edge}_t_in)", measured * 1e12, delay,
                               DRIVER_BOUND))
        delays[edge] = (measured, delay)

        # Show the kit's own inverter in the bench against its Liberty, at the same input and load
        reference = figure(figures, f"ref_{edge}_ps", folder / corner)
        report(f"  note: the bench's sg13g2_inv_4 gives ref_{edge}_ps {reference:.5g} ps, "
               f"{(transition * 1e12 - reference) / reference * 100:+.2f} % from its Liberty")
    results.append(compare("driver fall delay over rise delay", delays["fall"][0] / delays["rise"][0],
                           delays["fall"][1] / delays["rise"][1], EDGE_RATIO_BOUND, "", 1))

    # Map each clkb edge to the kit inverter whose switching device is nearest the slice's own, and scale the
    # load by the width ratio. The clkb load is the gates on clkb in the slice's schematic.
    clkb_load = gates.load(gate_area(slice_devices, "clkb"))
    lags = {}
    for rising, edge, kind in ((True, "fall", "MP"), (False, "rise", "MN")):
        own = sum(device.effective_width() for device in slice_devices.values()
                  if device.drain == "clkb" and device.name.startswith(kind))
        kit_name = "XP0" if rising else "XN0"
        nearest = min(("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4"),
                      key=lambda name: abs(math.log(kit[name][kit_name].effective_width() / own)))
        ratio = kit[nearest][kit_name].effective_width() / own
        slew = figure(figures, f"clk_{edge}_ps", folder / corner) * 1e-12
        delay, _ = library.arc(nearest, "A", rising, slew, clkb_load * ratio)
        report(f"  clkb {'rise' if rising else 'fall'}: {nearest} for {own * 1e6:.2f} um, load {clkb_load * 1e15:.2f} fF "
               f"scaled by {ratio:.3f}, CLK edge {slew * 1e12:.1f} ps")
        measured = figure(figures, f"lag_{edge}_ps", folder / corner)
        results.append(compare(f"lag_{edge}_ps", measured, delay, LAG_BOUND))
        lags[edge] = (measured, delay)
    results.append(compare("lag_rise_ps over lag_fall_ps", lags["rise"][0] / lags["fall"][0],
                           lags["rise"][1] / lags["fall"][1], EDGE_RATIO_BOUND, "", 1))
    return results


# Pre-charge control

# Each stage of the control as the kit gate of the same form: output node, whether it rises, input node, kit cell
# and the pin whose position in the stack the input takes, and the pull path of the cell and of the kit gate,
# as series positions of parallel devices.
NAND_FALL = [["XN0"], ["XN1"]]
NOR_RISE = [["XP0"], ["XP1"]]
RESET = [
    ("o3b", True, "out3", "sg13g2_inv_1", "A", [["MP0", "MP1"]], [["XP0"]]),
    ("PC", False, "o3b", "sg13g2_nor2_1", "A", [["MN11", "MN12", "MN30"]], [["XN0"]]),
]
REPLICA = [
    ("pcr", True, "PC", "sg13g2_inv_1", "A", [["MP21A", "MP21B"]], [["XP0"]]),
    ("x1", False, "pcr", "sg13g2_nand2_1", "A", [["MN16A", "MN16B"], ["MN17A", "MN17B"]], NAND_FALL),
    ("x2", True, "x1", "sg13g2_nor2_1", "B", [["MP24A", "MP24B"], ["MP25A", "MP25B"]], NOR_RISE),
    ("x3", False, "x2", "sg13g2_nand2_1", "B", [["MN20A", "MN20B"], ["MN21A", "MN21B"]], NAND_FALL),
    ("x4", True, "x3", "sg13g2_nor2_1", "B", [["MP28A", "MP28B"], ["MP29A", "MP29B"]], NOR_RISE),
    ("x5", False, "x4", "sg13g2_nand2_1", "B", [["MN24A", "MN24B"], ["MN25A", "MN25B"]], NAND_FALL),
    ("rep", True, "x5", "sg13g2_nor2_1", "B", [["MP32A", "MP32B"], ["MP33A", "MP33B"]], NOR_RISE),
]
SET = [
    ("n1", False, "rep", "sg13g2_nand2_1", "A", [["MN4A", "MN4B"], ["MN5A", "MN5B"]], NAND_FALL),
    ("ready", True, "n1", "sg13g2_nor3_1", "A", [["MP7"], ["MP8"], ["MP9"]], [["XP0"], ["XP1"], ["XP2"]]),
    ("pcb", False, "ready", "sg13g2_nor2_1", "B", [["MN9"]], [["XN1"]]),
    ("PC", True, "pcb", "sg13g2_nor2_1", "B", [["MP12", "MP15", "MP16", "MP19"], ["MP13", "MP14", "MP17", "MP18"]],
     NOR_RISE),
]

# PC leaves the cell for the segment clocks and the mode cell, as in the deck
PC_PINS = [("avd_dcoclk4", "PC"), ("avd_dcomode", "PC")]


def crossing(measures, node, rising, level, path):
    # The deck's names: OUT3 and PC at 50 % from the cycle measures, every node at 20 and 80 % from the stage ones
    edge = "rise" if rising else "fall"
    if level == 50:
        name = {("out3", False): "a_t_out3", ("pc", False): "a_t_pc_fall", ("pc", True): "a_t_pc_rise"}.get(
            (node.lower(), rising), f"stage_{node.lower()}_{edge}")
    else:
        name = f"stage_{node.lower()}_{edge}_{'low' if level == 20 else 'high'}"
    if name not in measures:
        raise CheckError(f"{path} holds no {name}")
    return measures[name]


def chain_delay(what, stages, measures, path, library, kit, cell, loads):
    total = 0.0
    for output, rises, source, kit_name, pin, own_path, kit_path in stages:
        source_rises = not rises
        low = crossing(measures, source, source_rises, 20, path)
        high = crossing(measures, source, source_rises, 80, path)
        slew = abs(high - low)
        ratio = path_width(kit[kit_name], kit_path) / path_width(cell, own_path)
        load = loads[output]
        delay, _ = library.arc(kit_name, pin, rises, slew, load * ratio)
        measured = crossing(measures, output, rises, 50, path) - crossing(measures, source, source_rises, 50, path)
        report(f"    {what}: {source} {'falls' if rises else 'rises'}, {output} {'rises' if rises else 'falls'} as "
               f"{kit_name} {pin}: input edge {slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF scaled by {ratio:.3f}, "
               f"{delay * 1e12:.1f} ps against {measured * 1e12:.1f} ps in the bench")
        total += delay
    return total


def check_control(corner, folder, recorded, library, gates, kit):
    report(f"dcoctl {corner}: the reset, replica and set paths against the kit gates of the same form")
    figures = read_figures(folder / corner, recorded)
    path = folder / corner / "dcoctl.meas"
    measures = read_measures(path)
    cell = cell_netlist("avd_dcoctl")
    for device in cell.values():
        if device.length is None:
            report(f"  note: {device.name} of avd_dcoctl gives no l=, so the model's default of "
                   f"{DEFAULT_LENGTH * 1e6:.2f} um applies")

    # Load each node with the gates on it, and PC also with the other cells' pins and the deck's wire
    nodes = {stage[0] for stage in RESET + REPLICA + SET}
    loads = {node: gates.load(gate_area(cell, node)) for node in nodes}
    for other, pin in PC_PINS:
        loads["PC"] += gates.load(gate_area(cell_netlist(other), pin))
    loads["PC"] += deck_parameter(deck_parameters("dcoctl"), "c_pc", "dcoctl")

    results = []
    for name, what, stages in (("reset_ps", "reset", RESET), ("replica_ps", "replica", REPLICA),
                               ("set_rep_ps", "set", SET)):
        second = chain_delay(what, stages, measures, path, library, kit, cell, loads)
        results.append(compare(name, figure(figures, name, folder / corner), second, CONTROL_BOUND))
    return results


# Mode cell

# Mode codes that each check of the deck may find, and the latched enable. Check 7 changes M from 2 to 5 at the
# closing, so any mixture of the two codes' bits may be captured.
CAPTURES = {
    0: ({1}, True),
    1: ({4}, True),
    2: ({4}, True),
    3: ({1}, True),
    4: ({2}, False),
    5: ({2}, True),
    6: ({2}, True),
    7: ({(2 & mask) | (5 & ~mask & 7) for mask in range(8)}, True),
}


def thermometer(code):
    return tuple(code >= 4 - k for k in range(4))


def check_modes(corner, folder, recorded):
    report(f"dcomode {corner}: the captured modes against the thermometer rule D_k = (M >= 4 - k)")
    figures = read_figures(folder / corner, recorded)
    measures = read_measures(folder / corner / "dcomode.meas")
    supply = measures.get("supply")
    if supply is None or not 0.5 < supply < 2.0:
        raise CheckError(f"{folder / corner / 'dcomode.meas'} gives the supply as {supply}")
    table = {thermometer(code): min(code, 4) for code in range(8)}
    misses = 0
    results = []
    for check, (codes, enabled) in CAPTURES.items():
        names = [f"check{check}_d{k}" for k in range(4)] + [f"check{check}_en_l"]
        missing = [name for name in names if name not in measures]
        if missing:
            raise CheckError(f"{folder / corner / 'dcomode.meas'} holds no {missing[0]}")
        bits = tuple(measures[name] > supply / 2 for name in names[:4])
        enable = measures[names[4]] > supply / 2
        mode = table.get(bits, -1)
        allowed = {thermometer(code) for code in codes}
        missed = bits not in allowed or enable != enabled
        misses += missed
        text = "".join("1" if bit else "0" for bit in reversed(bits))
        report(f"  check {check}: D3..D0 {text} is mode {mode}, EN_L {int(enable)}"
               f"{', a miss' if missed else ''}; the bench reads mode {figures.get(f'check{check}_mode')}")
        if figure(figures, f"check{check}_mode", folder / corner) != mode:
            report(f"  check{check}_mode: bench {figures[f'check{check}_mode']:g}, thermometer table {mode}: FAILED")
            results.append(False)
    bench = figure(figures, "capture_misses", folder / corner)
    ok = bench == misses
    report(f"  capture_misses: bench {bench:g}, thermometer table {misses} {'ok' if ok else 'FAILED'}")
    results.append(ok)
    return results


def check_ck(corner, folder, recorded, library, kit):
    report(f"dcomode {corner}: the CK driver against sg13g2_inv_2 at one sg13g2_dfrbp_1 clock pin and the block wire")
    figures = read_figures(folder / corner, recorded)
    parameters = deck_parameters("dcomode")
    cell = cell_netlist("avd_dcomode")

    # PC is an ideal ramp from 0 to 100 % in the deck's edge
    pc_slew = 0.6 * deck_parameter(parameters, "edge", "dcomode")
    c_block = deck_parameter(parameters, "c_block", "dcomode")
    results = []
    for ck_rises, edge in ((True, "rise"), (False, "fall")):
        # ckn is an inverter into the CK stage, which has the devices and so the pin of sg13g2_inv_2
        ckn_rises = not ck_rises
        kind, kit_name = ("MP", "XP0") if ckn_rises else ("MN", "XN0")
        own = sum(device.effective_width() for device in cell.values() if device.drain == "ckn" and device.name.startswith(kind))
        ratio = kit["sg13g2_inv_1"][kit_name].effective_width() / own
        ckn_load = library.capacitance("sg13g2_inv_2", "A", ckn_rises)
        first, ckn_slew = library.arc("sg13g2_inv_1", "A", ckn_rises, pc_slew, ckn_load * ratio)

        kind, kit_name = ("MP", "XP0") if ck_rises else ("MN", "XN0")
        own = sum(device.effective_width() for device in cell.values() if device.drain == "CK" and device.name.startswith(kind))
        scale = kit["sg13g2_inv_2"][kit_name].effective_width() / own
        load = library.capacitance("sg13g2_dfrbp_1", "CLK", ck_rises) + c_block
        second, transition = library.arc("sg13g2_inv_2", "A", ck_rises, ckn_slew, load * scale)
        report(f"  CK {edge}: PC edge {pc_slew * 1e12:.1f} ps, ckn {first * 1e12:.1f} ps (sg13g2_inv_1 scaled by "
               f"{ratio:.3f}) with an edge of {ckn_slew * 1e12:.1f} ps, CK stage {second * 1e12:.1f} ps into "
               f"{load * 1e15:.2f} fF")
        results.append(compare(f"ck_{edge}_delay_ps", figure(figures, f"ck_{edge}_delay_ps", folder / corner),
                               first + second, CK_BOUND))
        results.append(compare(f"ck_{edge}_ps", figure(figures, f"ck_{edge}_ps", folder / corner), transition, CK_BOUND))
    return results


def main():
    parser = argparse.ArgumentParser(description="Check the figures of the DCO control benches by a second method")
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration with the benches (default {CONFIG})")
    parser.add_argument("--runs", help="a folder that already holds spec/BENCH/CORNER (default: run the benches)")
    add_selection(parser)
    options = parser.parse_args()
    started = time.monotonic()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="control_second_method_") as work:
        try:
            kit = kit_netlist(["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_nand2_1", "sg13g2_nor2_1",
                               "sg13g2_nor3_1"])
            if options.runs:
                folders, errors = recorded_benches(options.runs, options.benches)
            else:
                folders, errors = run_benches(options.config, Path(work), report, options.benches)
            for bench, error in errors.items():
                report(f"FAILED: {error}")
                failed += 1

            # Go on past a corner that cannot be read, so that every comparison is shown
            recorded = bool(options.runs)
            for corner in options.corners:
                library = Library(corner)
                gates = Gates(library, kit)
                checks = {
                    "dcoclk4": [lambda: check_clocks(corner, folders["dcoclk4"], recorded, library, gates, kit)],
                    "dcoctl": [lambda: check_control(corner, folders["dcoctl"], recorded, library, gates, kit)],
                    "dcomode": [lambda: check_modes(corner, folders["dcomode"], recorded),
                                lambda: check_ck(corner, folders["dcomode"], recorded, library, kit)],
                }
                for check in (check for bench in options.benches for check in checks[bench]):
                    try:
                        results = check()
                    except (CheckError, LIBERTY.CheckError, TABLES.CheckError) as error:
                        report(f"  FAILED: {error}")
                        results = [False]
                    passed += sum(results)
                    failed += len(results) - sum(results)
        except (CheckError, LIBERTY.CheckError, TABLES.CheckError) as error:
            report(f"FAILED: {error}")
            failed += 1
    report(f"finished in {time.monotonic() - started:.1f} s")
    report(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
