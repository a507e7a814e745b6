#!/usr/bin/env python3
# Liberty second-method checks

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "tests" / "cases" / "char"
KIT = "ihp-sg13g2"
CELL = "avd_nor2a_1"
VDD = 1.2

# Grid point of the transient deck
SLEW_INDEX = 3
LOAD_INDEX = 3
SLEW_NS = 0.3294
LOAD_PF = 0.0648
WINDOW_NS = 22.189

# Bounds, as fractions of the Liberty figure
DELAY_BOUND = 0.03
CAPACITANCE_BOUND = 0.20
ENERGY_BOUND = 0.10

TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


class CheckError(Exception):
    pass


def report(text):
    print(f"second_method: {text}", flush=True)


# Liberty reading

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"


def unquote(token):
    return token[1:-1] if len(token) >= 2 and token[0] == '"' and token[-1] == '"' else token


def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            line = text.count("\n", 0, position) + 1
            raise CheckError(f"{path}:{line}: cannot read '{text[position:match.start()].strip()}'")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise CheckError(f"{path}: cannot read the end of the file '{text[position:].strip()[:40]}'")
    return tokens


def parse_body(tokens, position, group, path, top):
    while position < len(tokens):
        name = tokens[position]
        following = tokens[position + 1] if position + 1 < len(tokens) else ""
        if name == "}" and not top:
            return position + 1
        if following == ":":
            end = position + 2
            while end < len(tokens) and tokens[end] not in (";", "{", "}", ":", "("):
                end += 1
            if end == len(tokens) or tokens[end] != ";":
                raise CheckError(f"{path}: attribute {name} in {group.title()} has no ';'")
            group.attributes[name] = [unquote(token) for token in tokens[position + 2:end]]
            position = end + 1
        elif following == "(":
            try:
                close = tokens.index(")", position + 2)
            except ValueError:
                raise CheckError(f"{path}: {name} in {group.title()} has no ')'") from None
            args = [unquote(token) for token in tokens[position + 2:close] if token != ","]
            position = close + 1
            if position < len(tokens) and tokens[position] == "{":
                child = Group(name, args)
                position = parse_body(tokens, position + 1, child, path, False)
                group.groups.append(child)
            else:
                group.attributes[name] = args
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
        else:
            raise CheckError(f"{path}: unexpected '{name}' in {group.title()}")
    if not top:
        raise CheckError(f"{path}: the file ends inside {group.title()}")
    return position


def read_liberty(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read the Liberty file {path}: {error.strerror}") from None
    top = Group("file", [str(path)])
    parse_body(tokenize(text, path), 0, top, path, True)
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise CheckError(f"{path} holds {len(libraries)} library groups, not one")
    return libraries[0]


def only_child(group, kind, name, path):
    found = [child for child in group.groups if child.kind == kind and child.args[:1] == [name]]
    if len(found) != 1:
        raise CheckError(f"{path}: {group.title()} has {len(found)} {kind} ({name}) groups, not one")
    return found[0]


def related_group(pin, kind, related, path):
    found = [child for child in pin.groups
             if child.kind == kind and child.attributes.get("related_pin") == [related]]
    if len(found) != 1:
        raise CheckError(f"{path}: {pin.title()} has {len(found)} {kind} groups related to {related}, not one")
    return found[0]


def numbers(text, what, path):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise CheckError(f"{path}: {what} holds '{text}', which is not a list of numbers") from None


def attribute_number(group, name, path):
    values = group.attributes.get(name)
    if values is None:
        raise CheckError(f"{path}: {group.title()} has no {name}")
    if len(values) != 1:
        raise CheckError(f"{path}: {name} of {group.title()} is '{' '.join(values)}', not one number")
    return numbers(values[0], f"{name} of {group.title()}", path)[0]


def check_library(library, path):
    expected = {"time_unit": ["1ns"], "voltage_unit": ["1V"], "capacitive_load_unit": ["1", "pf"]}
    for name, value in expected.items():
        found = library.attributes.get(name)
        if found is None or [item.lower() for item in found] != [item.lower() for item in value]:
            raise CheckError(f"{path}: {name} is {found}, but the checks read the tables in ns, V, pF and pJ")

    # Refuse another corner, as the decks run tt at 1.2 V and 25 C
    voltage = attribute_number(library, "nom_voltage", path)
    temperature = attribute_number(library, "nom_temperature", path)
    if not math.isclose(voltage, VDD) or not math.isclose(temperature, 25.0):
        raise CheckError(f"{path} is for {voltage:g} V and {temperature:g} C, but the decks run tt at {VDD} V and 25 C")


def index_of(table, template, name, path):
    source = table if name in table.attributes else template
    values = source.attributes.get(name)
    if not values:
        raise CheckError(f"{path}: neither {table.title()} nor {template.title()} gives {name}")
    return numbers(values[0], f"{name} of {source.title()}", path)


def table_entry(library, owner, kind, row, column, path):
    tables = [child for child in owner.groups if child.kind == kind]
    if len(tables) != 1:
        raise CheckError(f"{path}: {owner.title()} has {len(tables)} {kind} tables, not one")
    table = tables[0]
    if not table.args:
        raise CheckError(f"{path}: {kind} in {owner.title()} names no template")
    templates = [child for child in library.groups
                 if child.kind in ("lu_table_template", "power_lut_template") and child.args[:1] == table.args[:1]]
    if len(templates) != 1:
        raise CheckError(f"{path}: {len(templates)} templates named {table.args[0]}, not one")
    slews = index_of(table, templates[0], "index_1", path)
    loads = index_of(table, templates[0], "index_2", path)

    # Refuse a grid that is not the one the deck simulates
    if len(slews) <= row or not math.isclose(slews[row], SLEW_NS, rel_tol=1e-3):
        raise CheckError(f"{path}: index_1 of {kind} has no {SLEW_NS} ns at position {row}: {slews}")
    if len(loads) <= column or not math.isclose(loads[column], LOAD_PF, rel_tol=1e-3):
        raise CheckError(f"{path}: index_2 of {kind} has no {LOAD_PF} pF at position {column}: {loads}")

    rows = table.attributes.get("values")
    if not rows or len(rows) != len(slews):
        raise CheckError(f"{path}: {kind} in {owner.title()} has {len(rows or [])} rows for {len(slews)} slews")
    entries = numbers(rows[row], f"row {row} of {kind}", path)
    if len(entries) != len(loads):
        raise CheckError(f"{path}: row {row} of {kind} has {len(entries)} entries for {len(loads)} loads")
    return entries[column]


# ngspice runs

def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    tech = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    models = tech / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise CheckError(f"no model library {models / 'cornerMOSlv.lib'}")
    try:
        kit_init = (tech / ".spiceinit").read_text()
    except OSError as error:
        raise CheckError(f"cannot read the kit's {tech / '.spiceinit'}: {error.strerror}") from None

    # Take the kit's OSDI lines with its variables resolved
    lines = [f"setcs sourcepath = ( $sourcepath {models} )"]
    for line in kit_init.splitlines():
        words = line.split(None, 1)
        if not words or words[0] != "osdi":
            continue
        module = words[1].strip().strip("'\"").replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
        if not Path(module).is_file():
            raise CheckError(f"the kit's .spiceinit loads {module}, which does not exist")
        lines.append(f"osdi '{module}'")
    if len(lines) == 1:
        raise CheckError(f"the kit's {tech / '.spiceinit'} loads no OSDI module")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    shutil.copy(DECKS / deck, folder / deck)
    report(f"running ngspice -b {deck}")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None

    # Keep stderr apart, as its notes can land inside an echoed line
    log = result.stdout
    tail = "\n".join((log + result.stderr).splitlines()[-15:])
    if result.returncode != 0:
        raise CheckError(f"ngspice on {deck} exited with status {result.returncode}:\n{tail}")
    for line in (log + "\n" + result.stderr).splitlines():
        stripped = line.strip().lower()
        if stripped.startswith("error") or "timestep too small" in stripped or "aborted" in stripped:
            raise CheckError(f"ngspice on {deck} reports '{line.strip()}':\n{tail}")
    report(f"ngspice -b {deck} done in {time.monotonic() - started:.1f} s")
    return log


def echoed(log, tag, count, deck):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CheckError(f"{deck}: cannot read '{line.strip()}'") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{deck}: expected {count} numbers in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise CheckError(f"{deck}: ngspice printed no {tag} line")
    return rows


def read_waveform(path, names):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"ngspice wrote no waveform {path.name}") from None
    if not lines or lines[0].split() != names:
        raise CheckError(f"{path.name}: the header is '{lines[0] if lines else ''}', not '{' '.join(names)}'")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path.name}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path.name}:{number}: expected {len(names)} numbers in '{line.strip()}'")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 100:
        raise CheckError(f"{path.name} holds only {len(columns[0])} points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise CheckError(f"{path.name}: time does not rise on every line")
    return columns


def last_crossing(times, values, level, rising, what):
    found = None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found = times[index - 1] + share * (times[index] - times[index - 1])
    if found is None:
        raise CheckError(f"{what} never {'rises' if rising else 'falls'} through {level:.3g} V")
    return found


def compare(name, measured, liberty, bound, unit):
    error = (measured - liberty) / liberty
    verdict = "ok" if abs(error) <= bound else "FAILED"
    report(f"  {name}: measured {measured:.6g} {unit}, Liberty {liberty:.6g} {unit}, "
           f"{error * 100:+.2f} % (bound {bound * 100:.0f} %) {verdict}")
    return verdict == "ok"


# Checks

def transient(folder):
    log = run_ngspice(folder, f"{CELL}_a_fall.sp")
    time_s, a, y, vdd, current = read_waveform(folder / "a_fall.txt", ["time", "v(a)", "v(y)", "v(vdd)", "i(vvdd)"])
    final = echoed(log, "final_state", 3, f"{CELL}_a_fall.sp")
    if len(final) != 1:
        raise CheckError(f"{CELL}_a_fall.sp: {len(final)} final_state lines, not one")
    return time_s, a, y, vdd, current, final[0]


def check_delay(library, path, run):
    # Own transient at steps of at most 1 ps, with the crossings interpolated here from wrdata
    report("check 1: A to Y rise delay and slew from a second transient, crossings found here")
    pin = only_child(only_child(library, "cell", CELL, path), "pin", "Y", path)
    timing = related_group(pin, "timing", "A", path)

    # Cell_fall in place of cell_rise reads 0.3005 ns at [3][3] of the tt Liberty (+403 %).
    # Swapping cell_rise and rise_transition gives -20 % and +25 %, and a doubled figure -50 %.
    delay_liberty = table_entry(library, timing, "cell_rise", SLEW_INDEX, LOAD_INDEX, path)
    slew_liberty = table_entry(library, timing, "rise_transition", SLEW_INDEX, LOAD_INDEX, path)

    time_s, a, y, _, _, _ = run()
    if abs(a[0] - VDD) > 0.01 * VDD or abs(y[-1] - VDD) > 0.01 * VDD:
        raise CheckError(f"the transient runs A from {a[0]:.4g} V and ends Y at {y[-1]:.4g} V, not at {VDD} V")

    # Confirm the deck's ramp is the grid's slew
    input_slew = (last_crossing(time_s, a, 0.2 * VDD, False, "v(a)")
                  - last_crossing(time_s, a, 0.8 * VDD, False, "v(a)")) * 1e9
    if not math.isclose(input_slew, SLEW_NS, rel_tol=0.01):
        raise CheckError(f"the deck's input slew is {input_slew:.4g} ns, not the grid's {SLEW_NS} ns")

    input_middle = last_crossing(time_s, a, 0.5 * VDD, False, "v(a)")
    output_middle = last_crossing(time_s, y, 0.5 * VDD, True, "v(y)")
    output_low = last_crossing(time_s, y, 0.2 * VDD, True, "v(y)")
    output_high = last_crossing(time_s, y, 0.8 * VDD, True, "v(y)")
    delay_ok = compare("cell_rise [3][3]", (output_middle - input_middle) * 1e9, delay_liberty, DELAY_BOUND, "ns")
    slew_ok = compare("rise_transition [3][3]", (output_high - output_low) * 1e9, slew_liberty, DELAY_BOUND, "ns")
    return delay_ok and slew_ok


def check_energy(library, path, run):
    # Trapezoid sum of v(vdd)*i(vvdd) over the dumped waveform, with leakage from an op in the final state
    report("check 3: A to Y rise internal energy from the same transient, integrated here")
    pin = only_child(only_child(library, "cell", CELL, path), "pin", "Y", path)
    power = related_group(pin, "internal_power", "A", path)

    # Fall_power in place of rise_power reads 0.000288 pJ at [3][3] of the tt Liberty (+1234 %)
    energy_liberty = table_entry(library, power, "rise_power", SLEW_INDEX, LOAD_INDEX, path)

    time_s, _, _, vdd, current, final = run()
    if not math.isclose(time_s[-1], WINDOW_NS * 1e-9, rel_tol=1e-6):
        raise CheckError(f"the waveform ends at {time_s[-1] * 1e9:.6g} ns, not at the window end {WINDOW_NS} ns")
    final_a, final_y, final_current = final
    if abs(final_a) > 0.01 * VDD or abs(final_y - VDD) > 0.01 * VDD:
        raise CheckError(f"the final-state op has A at {final_a:.4g} V and Y at {final_y:.4g} V, not 0 V and {VDD} V")

    # Sum the supply's energy. ngspice counts a source's current from + to - through it.
    drawn = 0.0
    for index in range(1, len(time_s)):
        step = time_s[index] - time_s[index - 1]
        drawn -= 0.5 * (vdd[index] * current[index] + vdd[index - 1] * current[index - 1]) * step
    leakage_watts = -VDD * final_current
    load_energy = LOAD_PF * 1e-12 * VDD * VDD
    internal = drawn - leakage_watts * time_s[-1] - load_energy
    report(f"  supply {drawn * 1e15:.4f} fJ, leakage {leakage_watts * 1e12:.4g} pW over {time_s[-1] * 1e9:.6g} ns, "
           f"load {load_energy * 1e15:.4f} fJ")
    return compare("rise_power [3][3]", internal * 1e12, energy_liberty, ENERGY_BOUND, "pJ")


def check_capacitance(library, path, folder):
    # Quasi-static C(V) from .ac at 1 MHz over A's DC level, integrated here to Q/VDD
    report("check 2: pin A capacitance from small-signal AC over A's swing, integrated here")
    pin = only_child(only_child(library, "cell", CELL, path), "pin", "A", path)

    # A doubled figure (-50 %) or CLK's 1.065 fF (+71 %) fails. The sweep gives one figure for both edges,
    # so fall_capacitance (1.806 fF) or pin B's 1.887 fF in its place passes.
    capacitance_liberty = attribute_number(pin, "rise_capacitance", path)

    deck = f"{CELL}_a_ac.sp"
    points = echoed(run_ngspice(folder, deck), "ac_point", 5, deck)
    sides = {}
    for side, level, frequency, drive, current_imag in points:
        if frequency <= 0 or drive <= 0:
            raise CheckError(f"{deck}: the AC point at A = {level} V has frequency {frequency} Hz and drive {drive} V")
        # Take the current into A as -i(va)
        sides.setdefault(side, []).append((level, -current_imag / (2 * math.pi * frequency * drive)))
    if sorted(sides) != [0.0, VDD]:
        raise CheckError(f"{deck}: B levels {sorted(sides)}, not 0 and {VDD} V")

    # Integrate C over the swing for each level of B
    results = []
    for side, curve in sorted(sides.items()):
        levels = [level for level, _ in curve]
        if len(curve) < 25 or levels[0] != 0.0 or not math.isclose(levels[-1], VDD) or \
                any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise CheckError(f"{deck}: the sweep for B = {side} V does not step from 0 to {VDD} V in 24 or more steps")
        charge = sum(0.5 * (curve[index][1] + curve[index - 1][1]) * (levels[index] - levels[index - 1])
                     for index in range(1, len(curve)))
        peak_level, peak = max(curve, key=lambda point: point[1])
        report(f"  B = {side:g} V: Q/VDD {charge / VDD * 1e15:.4f} fF over {len(curve) - 1} steps, "
               f"peak {peak * 1e15:.3f} fF at A = {peak_level:g} V")
        results.append(charge / VDD)
    mean = sum(results) / len(results)
    return compare("rise_capacitance of A", mean * 1e12, capacitance_liberty, CAPACITANCE_BOUND, "pF")


def main():
    parser = argparse.ArgumentParser(description="Check Liberty figures of avd_nor2a_1 by a second method")
    parser.add_argument("liberty", nargs="?", default="views/avdyn_tt.lib")
    parser.add_argument("netlists", nargs="?", default="build/extracted")
    options = parser.parse_args()
    started = time.monotonic()

    library_path = Path(options.liberty)
    netlist = Path(options.netlists) / f"{CELL}.spice"
    passed = failed = 0
    try:
        report(f"reading {library_path}")
        library = read_liberty(library_path)
        check_library(library, library_path)
        if not netlist.is_file():
            raise CheckError(f"no extracted netlist {netlist}; run make extract first")
        for deck in (f"{CELL}_a_fall.sp", f"{CELL}_a_ac.sp"):
            if not (DECKS / deck).is_file():
                raise CheckError(f"no deck {DECKS / deck}")
    except CheckError as error:
        report(f"FAILED: {error}")
        report("0 passed, 3 failed")
        return 1

    with tempfile.TemporaryDirectory(prefix="second_method_") as work:
        folder = Path(work)
        report(f"working in {folder}")
        try:
            shutil.copy(netlist, folder / netlist.name)
            write_spiceinit(folder)
        except (CheckError, OSError) as error:
            report(f"FAILED: {error}")
            report("0 passed, 3 failed")
            return 1

        # Run the transient once for checks 1 and 3, and fail both if it fails
        outcome = {}

        def run_transient():
            if not outcome:
                try:
                    outcome["waveform"] = transient(folder)
                except CheckError as error:
                    outcome["error"] = error
            if "error" in outcome:
                raise outcome["error"]
            return outcome["waveform"]

        checks = [
            lambda: check_delay(library, library_path, run_transient),
            lambda: check_capacitance(library, library_path, folder),
            lambda: check_energy(library, library_path, run_transient),
        ]
        for check in checks:
            try:
                ok = check()
            except CheckError as error:
                report(f"  FAILED: {error}")
                ok = False
            passed += ok
            failed += not ok

    report(f"finished in {time.monotonic() - started:.1f} s")
    report(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
