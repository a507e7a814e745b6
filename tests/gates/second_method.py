#!/usr/bin/env python3
# Gates testbench second-method checks

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/avdyn.toml"
CORNERS = ("tt", "ss")
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

# Bounds, as fractions of the bench's figure. The kit's Liberty comes from the kit's own characterisation,
# so its leakage gets more room than the leakage checked against the project's Liberty.
DELAY_BOUND = 0.10
INTEGRAL_BOUND = 0.03
LEAKAGE_BOUND = 0.05
KIT_LEAKAGE_BOUND = 0.15

# Integration windows start this long before the edge that opens them
LEAD = 0.2e-9


class CheckError(Exception):
    pass


def report(text):
    print(f"second_method: {text}", flush=True)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Take the Liberty reader of the characteriser's check, and the window and cell names of the bench
LIBERTY = load("char_second_method", ROOT / "tests" / "char" / "second_method.py")
BENCH = load("gates_figures", ROOT / "benches" / "gates.py")


# Bench run

def run_bench(folder):
    command = ["signoff", "sim", CONFIG, "gates", "--out", str(folder)]
    report(f"running {' '.join(command)}")
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CheckError(f"signoff sim exited with status {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    report(f"signoff sim done in {time.monotonic() - started:.1f} s")
    return folder / "spec" / "gates"


def read_figures(folder):
    path = folder / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"the bench wrote no {path}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    if "dynamic_delay_vs_kit" not in figures:
        raise CheckError(f"{path} holds no figures:\n" + "\n".join(lines[-5:]))
    return figures


def read_waveforms(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [[float(word) for word in line.split()] for line in stream if line.strip()]
    except OSError:
        raise CheckError(f"the bench dumped no waveforms {path}") from None
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if not names or names[0] != "time" or len(rows) < 1000:
        raise CheckError(f"{path}: the header starts '{' '.join(names[:3])}' and there are {len(rows)} rows")
    if any(len(row) != len(names) for row in rows):
        raise CheckError(f"{path}: a row does not hold {len(names)} numbers")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


# Waveform arithmetic

def crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) < 0 or (after == level and before != level):
            share = (level - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    return found


def crossing_after(times, values, level, start, rising, what):
    for moment, up in crossings(times, values, level):
        if moment > start and up == rising:
            return moment
    raise CheckError(f"{what} never {'rises' if rising else 'falls'} through {level:.3g} V after {start * 1e9:.3f} ns")


def integrate(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(moment):
            share = (moment - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])

        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def peak(times, values, start, stop):
    return max(value for moment, value in zip(times, values) if start <= moment <= stop)


def edges(waves, name, supply):
    return crossings(waves["time"], waves[name], supply / 2)


# Liberty

def interpolate(axis, value):
    if len(axis) < 2:
        raise CheckError(f"an index holds {len(axis)} points")
    upper = next((index for index, point in enumerate(axis) if point >= value), len(axis) - 1)
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def table_value(library, owner, kind, slew, load, path):
    tables = [child for child in owner.groups if child.kind == kind]
    if len(tables) != 1:
        raise CheckError(f"{path}: {owner.title()} has {len(tables)} {kind} tables, not one")
    table = tables[0]
    templates = [child for child in library.groups
                 if child.kind == "lu_table_template" and child.args[:1] == table.args[:1]]
    if len(templates) != 1:
        raise CheckError(f"{path}: {len(templates)} templates named {table.args[:1]}, not one")
    slews = LIBERTY.index_of(table, templates[0], "index_1", path)
    loads = LIBERTY.index_of(table, templates[0], "index_2", path)
    rows = [LIBERTY.numbers(row, f"{kind} of {owner.title()}", path) for row in table.attributes.get("values", [])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"{path}: {kind} of {owner.title()} is not {len(slews)} by {len(loads)}")

    # Interpolate in both indices, and extrapolate from the two nearest points outside them
    row_low, row_high, row_share = interpolate(slews, slew)
    column_low, column_high, column_share = interpolate(loads, load)

    def along_load(row):
        return rows[row][column_low] + column_share * (rows[row][column_high] - rows[row][column_low])

    return along_load(row_low) + row_share * (along_load(row_high) - along_load(row_low))


class Cells:
    """Liberty figures of the four chain cells at one corner, in s, F and W."""

    def __init__(self, corner):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
        self.paths = {
            "avdyn": ROOT / "views" / f"avdyn_{corner}.lib",
            "kit": Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner],
        }
        self.libraries = {}
        for name, path in self.paths.items():
            report(f"reading {path}")
            self.libraries[name] = LIBERTY.read_liberty(path)

    def cell(self, name):
        source = "avdyn" if name.startswith("avd_") else "kit"
        library, path = self.libraries[source], self.paths[source]
        return library, LIBERTY.only_child(library, "cell", name, path), path

    def delay(self, name, output_rises, slew, load):
        library, cell, path = self.cell(name)
        pin = LIBERTY.only_child(cell, "pin", "Y", path)
        timing = LIBERTY.related_group(pin, "timing", "A", path)
        kind = "cell_rise" if output_rises else "cell_fall"
        return table_value(library, timing, kind, slew * 1e9, load * 1e12, path) * 1e-9

    def capacitance(self, name, rising):
        _, cell, path = self.cell(name)
        pin = LIBERTY.only_child(cell, "pin", "A", path)
        key = "rise_capacitance" if rising else "fall_capacitance"
        key = key if key in pin.attributes else "capacitance"
        return LIBERTY.attribute_number(pin, key, path) * 1e-12

    def leakage(self, name, state):
        _, cell, path = self.cell(name)
        wanted = expression_key(state)
        for group in cell.groups:
            if group.kind == "leakage_power" and expression_key(group.attributes.get("when", [""])[0]) == wanted:
                return LIBERTY.attribute_number(group, "value", path) * 1e-12
        raise CheckError(f"{path}: {name} has no leakage_power when {state}")


def expression_key(text):
    return frozenset(term.strip() for term in re.split(r"[&*]", text.replace(" ", "")) if term.strip())


# Chains

def stage_edge(index, input_rises):
    # Stage k inverts the chain input k times
    return input_rises != (index % 2 == 1)


def liberty_delay(cells, waves, chain, start, input_rises, supply, first, last):
    times = waves["time"]
    predicted = []
    for index in range(first, last + 1):
        feeding = f"v({chain[0]}{index - 1})"
        feeding_rises = stage_edge(index - 1, input_rises)
        low = crossing_after(times, waves[feeding], 0.2 * supply, start, feeding_rises, feeding)
        high = crossing_after(times, waves[feeding], 0.8 * supply, start, feeding_rises, feeding)
        slew = abs(high - low)
        output_rises = stage_edge(index, input_rises)
        load = cells.capacitance(BENCH.cell_name(chain, index + 1), output_rises)
        predicted.append(cells.delay(BENCH.cell_name(chain, index), output_rises, slew, load))
    return sum(predicted) / len(predicted), slew


def compare(name, measured, second, bound, unit, scale):
    second *= scale
    error = (second - measured) / measured
    verdict = "ok" if abs(error) <= bound else "FAILED"
    report(f"  {name}: bench {measured:.5g} {unit}, second method {second:.5g} {unit}, "
           f"{error * 100:+.2f} % (bound {bound * 100:.0f} %) {verdict}")
    return verdict == "ok"


def check_corner(corner, folder):
    report(f"corner {corner}: {folder}")
    figures = read_figures(folder)
    waves = read_waveforms(folder / "gates.wave")
    cells = Cells(corner)
    times = waves["time"]
    first, last = BENCH.WINDOW
    window = range(first, last + 1)
    supply = max(waves["v(in)"])
    if not 0.5 < supply < 2.0:
        raise CheckError(f"the chain input reaches {supply} V")
    results = []

    # Find the edges of the chain input and of phi
    inputs = edges(waves, "v(in)", supply)
    phis = edges(waves, "v(phi)", supply)
    if [rising for _, rising in inputs] != [True, False, True, False, True, False, True]:
        raise CheckError(f"the chain input has edges {inputs}, not three static and four dynamic ones")
    if [rising for _, rising in phis] != [False, True, False, True, False]:
        raise CheckError(f"phi has edges {phis}, not five")
    static_rise, static_fall, static_high = (moment for moment, _ in inputs[:3])
    evaluation, precharge = phis[3][0], phis[4][0]
    end = times[-1]

    # Compare each stage delay with the Liberty tables at the stage's own input slew and load
    report("delays against the Liberty tables at each stage's input slew and load")
    for name, chain, start, rising, bound in (
            ("dml_slow_delay_ps", "dml", static_rise, True, DELAY_BOUND),
            ("dml_fast_delay_ps", "dml", static_fall, False, DELAY_BOUND),
            ("dml_dynamic_delay_ps", "dml", evaluation, False, DELAY_BOUND),
            ("kit_in_rise_delay_ps", "kit", static_rise, True, DELAY_BOUND),
            ("kit_in_fall_delay_ps", "kit", static_fall, False, DELAY_BOUND)):
        second, slew = liberty_delay(cells, waves, chain, start, rising, supply, first, last)
        figures[f"second_{name}"] = second
        report(f"  {name}: last input slew {slew * 1e12:.1f} ps")
        results.append(compare(name, figures[name], second, bound, "ps", 1e12))
    slow, fast = figures["second_dml_slow_delay_ps"], figures["second_dml_fast_delay_ps"]
    kit = max(figures["second_kit_in_rise_delay_ps"], figures["second_kit_in_fall_delay_ps"])
    results.append(compare("dml_slow_over_fast", figures["dml_slow_over_fast"], slow / fast, 2 * DELAY_BOUND, "", 1))
    results.append(compare("kit_delay_ps", figures["kit_delay_ps"], kit, DELAY_BOUND, "ps", 1e12))
    results.append(compare("dynamic_delay_vs_kit", figures["dynamic_delay_vs_kit"],
                           figures["second_dml_dynamic_delay_ps"] / kit, DELAY_BOUND + DELAY_BOUND, "", 1))

    # Integrate the dumped supply and CLK currents of every window stage
    report("energies from the dumped currents, integrated here")

    def charge(meter, index, start, stop):
        return integrate(times, waves[f"i({meter}{index})"], start, stop)

    static = {}
    for chain, meter in (("dml", "vdd"), ("kit", "vkd")):
        static[chain] = {index: (charge(meter, index, static_rise - LEAD, static_fall - LEAD),
                                 charge(meter, index, static_fall - LEAD, static_high - LEAD)) for index in window}
    dml_static = supply * sum(sum(pair) / 2 for pair in static["dml"].values()) / len(window)
    kit_static = supply * sum(sum(pair) / 2 for pair in static["kit"].values()) / len(window)
    clock_total = 0.0
    cycle_total = 0.0
    for index in window:
        # NOR stages take phi, high through evaluation; NAND stages take phib, high through pre-charge
        high_from, high_to = (precharge - LEAD, end) if index % 2 else (evaluation - LEAD, precharge - LEAD)
        clock_total += charge("vdc", index, high_from, high_to)
        cycle_total += charge("vdd", index, evaluation - LEAD, end)
    clock = supply * clock_total / len(window)
    dml_dynamic = supply * cycle_total / len(window) + clock
    for name, second in (("dml_static_energy_fJ", dml_static), ("kit_energy_fJ", kit_static),
                         ("dml_clock_energy_fJ", clock), ("dml_dynamic_energy_fJ", dml_dynamic)):
        results.append(compare(name, figures[name], second, INTEGRAL_BOUND, "fJ", 1e15))
    results.append(compare("static_energy_vs_kit", figures["static_energy_vs_kit"], dml_static / kit_static,
                           2 * INTEGRAL_BOUND, "", 1))
    results.append(compare("dynamic_energy_vs_kit", figures["dynamic_energy_vs_kit"], dml_dynamic / (2 * kit_static),
                           2 * INTEGRAL_BOUND, "", 1))

    # Show the CLK energy that the Liberty pin capacitance gives, for scale
    liberty_clock = supply ** 2 * sum(
        LIBERTY.attribute_number(LIBERTY.only_child(cells.cell(BENCH.cell_name("dml", index))[1], "pin", "CLK",
                                                    cells.paths["avdyn"]), "capacitance", cells.paths["avdyn"])
        for index in window) * 1e-12 / len(window)
    report(f"  CLK pin capacitance of the Liberty times the supply squared: {liberty_clock * 1e15:.4g} fJ "
           f"(the pin also carries the coupling of Y while CLK is held high)")

    # Sum the Liberty leakage of each stage's state
    report("leakage against the Liberty states of each stage")
    leakage = {}
    for chain, bound in (("dml", LEAKAGE_BOUND), ("kit", KIT_LEAKAGE_BOUND)):
        for state, input_high in (("low", False), ("high", True)):
            total = 0.0
            for index in window:
                # Odd stages see the chain input's level, even stages its complement
                a_high = input_high == (index % 2 == 1)
                nand = index % 2 == 1
                terms = ["A" if a_high else "!A", "B" if nand else "!B"]
                if chain == "dml":
                    terms.append("!CLK" if nand else "CLK")
                total += cells.leakage(BENCH.cell_name(chain, index), "&".join(terms))
            leakage[chain, state] = total / len(window)
            name = f"{chain}_leakage_in_{state}_pW"
            results.append(compare(name, figures[name], leakage[chain, state], bound, "pW", 1e12))
    results.append(compare("leakage_vs_kit", figures["leakage_vs_kit"],
                           (leakage["dml", "low"] + leakage["dml", "high"]) /
                           (leakage["kit", "low"] + leakage["kit", "high"]),
                           LEAKAGE_BOUND + KIT_LEAKAGE_BOUND, "", 1))

    # Measure the pre-charge fight from the waveforms
    report("pre-charge fight from the dumped waveforms")
    durations, energies, peaks = [], [], []
    for index in window:
        nand = index % 2 == 1
        clock_name = "v(phib)" if nand else "v(phi)"
        clock_edge = crossing_after(times, waves[clock_name], supply / 2, precharge - LEAD, nand, clock_name)
        feeding = f"v(d{index - 1})"
        # A NAND's input comes from a NOR, which pre-charges high, and a NOR's from a NAND, which goes low
        idle = crossing_after(times, waves[feeding], (0.9 if nand else 0.1) * supply, precharge - LEAD, nand, feeding)
        durations.append(idle - clock_edge)
        energies.append(supply * (charge("vdd", index, precharge - LEAD, end) - static["dml"][index][0]))
        meter = "vdd" if nand else "vds"
        peaks.append(peak(times, waves[f"i({meter}{index})"], precharge - LEAD, end))
    results.append(compare("fight_ps", figures["fight_ps"], max(durations), INTEGRAL_BOUND, "ps", 1e12))
    results.append(compare("fight_energy_fJ", figures["fight_energy_fJ"], sum(energies) / len(energies),
                           INTEGRAL_BOUND, "fJ", 1e15))
    results.append(compare("fight_peak_uA", figures["fight_peak_uA"], max(peaks), INTEGRAL_BOUND, "uA", 1e6))
    return results


def main():
    parser = argparse.ArgumentParser(description="Check the figures of the gates testbench by a second method")
    parser.add_argument("--runs", help="a signoff output folder that already holds spec/gates/CORNER (default: run the bench)")
    options = parser.parse_args()
    started = time.monotonic()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="gates_second_method_") as work:
        try:
            folder = Path(options.runs) / "spec" / "gates" if options.runs else run_bench(Path(work))
            for corner in CORNERS:
                for ok in check_corner(corner, folder / corner):
                    passed += ok
                    failed += not ok
        except (CheckError, LIBERTY.CheckError) as error:
            report(f"FAILED: {error}")
            failed += 1
    report(f"finished in {time.monotonic() - started:.1f} s")
    report(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
