#!/usr/bin/env python3
# DCO slice testbench second-method check

import argparse
import importlib.util
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/avdyn.toml"
BENCH = "dcoseg8"
CORNERS = ("tt", "ss")

# The Liberty comes from the extracted gates, while the bench may run the slice's schematic, which came out
# 6 to 7 % slower than the Liberty sum at tt and ss. A factor of two or the slow edge in place of the fast one
# (about six times longer) lies far outside this bound.
SKEW_BOUND = 1.0
SKEW_ROW = "plan:cell:avd_dcoseg8:clock_skew_{corner}"
FAST_BOUND = 0.15

# The eight stages as the single cells of the Liberty: cell, related pin, whether the output rises, and the
# pin that the output drives. The headed stage takes IN on the pin next to its output, as B of avd_nand2bh_1
# does, and OUT drives IN of the next slice.
STAGES = [("avd_nand2bh_1", "B", True, ("avd_nor2a_1", "A"))]
for index in range(2, 9):
    if index % 2 == 0:
        STAGES.append(("avd_nor2a_1", "A", False, ("avd_nand2bh_1", "B") if index == 8 else ("avd_nand2b_1", "A")))
    else:
        STAGES.append(("avd_nand2b_1", "A", True, ("avd_nor2a_1", "A")))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Take the Liberty reader of the characteriser's check and the table look-up of the gates check
LIBERTY = load("char_second_method", ROOT / "tests" / "char" / "second_method.py")
GATES = load("gates_second_method", ROOT / "tests" / "gates" / "second_method.py")
CheckError = GATES.CheckError
report = GATES.report


# Bench run

def stand_in_root(folder, netlist):
    # Lay out a project root in which the given netlist stands in for the extracted slice. A CDL's
    # transistors become the kit's subcircuit calls, as signoff writes them for ngspice.
    try:
        text = netlist.read_text()
        entries = tomllib.loads((ROOT / CONFIG).read_text())["bench"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CheckError(f"cannot set up the stand-in: {error}") from None
    entry = [one for one in entries if one.get("name") == BENCH]
    if len(entry) != 1:
        raise CheckError(f"{CONFIG} has {len(entry)} benches named {BENCH}, not one")
    root = folder / "root"
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "build" / "extracted" / "avd_dcoseg8.spice").write_text(re.sub(r"(?m)^M", "XM", text))
    (root / "benches").symlink_to(ROOT / "benches")
    (root / "signoff" / "avdyn.limits.toml").symlink_to(ROOT / "signoff" / "avdyn.limits.toml")
    lines = ['include = "signoff/avdyn.limits.toml"', f'name = "{BENCH}_stand_in"', "", "[[bench]]"]
    lines += [f'{key} = "{value}"' for key, value in entry[0].items()]
    (root / "signoff" / "stand_in.toml").write_text("\n".join(lines) + "\n")
    return root, "signoff/stand_in.toml"


def run_bench(folder, netlist):
    root, config = stand_in_root(folder, netlist) if netlist else (ROOT, CONFIG)
    command = ["signoff", "sim", config, BENCH, "--out", str(folder / "out")]
    report(f"running {' '.join(command)} in {root}" + (f" with {netlist} as the slice" if netlist else ""))
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CheckError(f"signoff sim exited with status {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    report(f"signoff sim done in {time.monotonic() - started:.1f} s")
    return folder / "out" / "spec" / BENCH


def read_figures(folder, log_name):
    path = folder / log_name
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"the bench wrote no {path}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for name in ("fast_delay_ps", "in_slew_ps"):
        if name not in figures:
            raise CheckError(f"{path} holds no {name}:\n" + "\n".join(lines[-5:]))
    return figures


# Liberty sum

def pin_of(library, path, cell_name, pin_name):
    cell = LIBERTY.only_child(library, "cell", cell_name, path)
    return LIBERTY.only_child(cell, "pin", pin_name, path)


def switching_capacitance(pin, rises, path):
    # Every stage of the slice switches, so its input carries the Miller charge of its own output, which is
    # the greatest side state of the capacitance range
    key = "rise_capacitance_range" if rises else "fall_capacitance_range"
    values = LIBERTY.numbers(",".join(pin.attributes.get(key, [])), f"{key} of {pin.title()}", path)
    if len(values) != 2 or not 0 < values[0] <= values[1]:
        raise CheckError(f"{path}: {key} of {pin.title()} is {values}, not a least and a greatest capacitance")
    return values[1]


def chain_delay(corner, slew):
    """Sum of the eight stage delays in s, each at its input slew and its load, with the slews carried through."""
    path = ROOT / "views" / f"avdyn_{corner}.lib"
    report(f"reading {path}")
    library = LIBERTY.read_liberty(path)
    total = 0.0
    for index, (cell_name, related, rises, (load_cell, load_pin)) in enumerate(STAGES, start=1):
        load = switching_capacitance(pin_of(library, path, load_cell, load_pin), rises, path)
        output = pin_of(library, path, cell_name, "Y")
        timing = LIBERTY.related_group(output, "timing", related, path)
        edge = "rise" if rises else "fall"
        delay = GATES.table_value(library, timing, f"cell_{edge}", slew * 1e9, load, path) * 1e-9
        slew = GATES.table_value(library, timing, f"{edge}_transition", slew * 1e9, load, path) * 1e-9
        report(f"  stage {index} ({cell_name} {related} to Y {edge}): {delay * 1e12:.1f} ps into {load * 1e3:.2f} fF, "
               f"output slew {slew * 1e12:.1f} ps")
        total += delay
    return total


def check_corner(corner, folder, log_name):
    report(f"corner {corner}: {folder}")
    figures = read_figures(folder, log_name)
    slew = figures["in_slew_ps"] * 1e-12
    report(f"IN falls with a slew of {slew * 1e12:.1f} ps")
    second = chain_delay(corner, slew)
    measured = figures["fast_delay_ps"] * 1e-12
    error = (second - measured) / measured
    ok = abs(error) <= FAST_BOUND
    report(f"  fast_delay_ps: bench {measured * 1e12:.1f} ps, Liberty sum {second * 1e12:.1f} ps, {error * 100:+.2f} % "
           f"(bound {FAST_BOUND * 100:.0f} %) {'ok' if ok else 'FAILED'}")
    return ok and check_skew(corner, figures)


PENDING = ROOT / "signoff" / "pending"


def listed_rows():
    path = PENDING
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"cannot read {path}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def check_skew(corner, figures):
    """The Type-B stages must start to pre-discharge within one stage delay of the Type-A stages."""
    if "clock_skew_over_stage" not in figures:
        raise CheckError("the bench printed no clock_skew_over_stage")
    skew = figures["clock_skew_over_stage"]
    met = skew <= SKEW_BOUND
    row = SKEW_ROW.format(corner=corner)
    listed = row in listed_rows()
    if met and listed:
        report(f"  clock_skew_over_stage: {skew:.3f} meets {SKEW_BOUND}, so remove {row} from {PENDING}: FAILED")
        return False
    if not met and listed:
        report(f"  clock_skew_over_stage: {skew:.3f} over {SKEW_BOUND}, listed miss {row}")
        return True
    report(f"  clock_skew_over_stage: {skew:.3f} (bound {SKEW_BOUND}) {'ok' if met else 'FAILED'}")
    return met


def main():
    parser = argparse.ArgumentParser(description="Check the fast delay of the DCO slice testbench against the Liberty")
    parser.add_argument("--runs", help="a signoff output folder that already holds spec/dcoseg8/CORNER (default: run the bench)")
    parser.add_argument("--netlist", type=Path,
                        help="a netlist or CDL that stands in for the extracted slice (default: the project's own)")
    parser.add_argument("--pending", type=Path,
                        help="the pending list that the figures are judged against (default: signoff/pending, or the "
                             "file pending beside recorded runs)")
    options = parser.parse_args()
    global PENDING
    if options.pending:
        PENDING = options.pending
    elif options.runs:
        # Recorded runs carry the pending list of the state that they test
        PENDING = Path(options.runs) / "pending"
    started = time.monotonic()
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="dcoseg8_second_method_") as work:
        try:
            netlist = options.netlist if options.netlist is None or options.netlist.is_absolute() else ROOT / options.netlist
            folder = Path(options.runs) / "spec" / BENCH if options.runs else run_bench(Path(work), netlist)
            for corner in CORNERS:
                # Recorded runs keep post.log as post.txt, because the repository ignores *.log files
                ok = check_corner(corner, folder / corner, "post.txt" if options.runs else "post.log")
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
