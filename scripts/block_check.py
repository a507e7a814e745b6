# Avdyn block netlist check

import argparse
import json
import os
import subprocess
import sys
import tempfile

AVDYN_PREFIX = "avd_"
CLOCK_PIN = "CLK"


class CheckError(Exception):
    pass


class Netlist:
    def __init__(self, cells, drivers):
        self.cells = cells
        self.drivers = drivers

    def avdyn_cells(self):
        return {name: cell for name, cell in self.cells.items() if cell["type"].startswith(AVDYN_PREFIX)}

    def clock_driver(self, name):
        bits = self.cells[name]["connections"].get(CLOCK_PIN)
        if not bits or len(bits) != 1:
            raise CheckError(f"{name}: {CLOCK_PIN} is not connected to a net")
        if isinstance(bits[0], str):
            raise CheckError(f"{name}: {CLOCK_PIN} is tied to a constant")
        driver = self.drivers.get(bits[0])
        if driver is None:
            raise CheckError(f"{name}: nothing drives the net on {CLOCK_PIN}")
        return driver


def run_yosys(sources, liberties, top, work):
    json_path = os.path.join(work, "netlist.json")
    script = [f"read_liberty -lib {path}" for path in liberties]
    script += [f"read_verilog -sv {path}" for path in sources]
    script += [f"hierarchy -check -top {top}", "proc", "flatten", f"write_json {json_path}"]
    script_path = os.path.join(work, "read.ys")
    with open(script_path, "w") as handle:
        handle.write("\n".join(script) + "\n")
    try:
        result = subprocess.run(["yosys", "-q", "-s", script_path], capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("yosys is not on PATH")
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise CheckError(f"yosys could not read {' '.join(sources)}: {message[-1] if message else 'no message'}")
    with open(json_path) as handle:
        return json.load(handle)


def netlist_from_json(design, top):
    module = design.get("modules", {}).get(top)
    if module is None:
        raise CheckError(f"module {top} is missing")

    # Map each net bit to the cell output or top input that drives it
    drivers = {}
    for name, port in module.get("ports", {}).items():
        if port["direction"] == "input":
            for bit in port["bits"]:
                drivers[bit] = (f"port {name}", "port")
    cells = {}
    for name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions", {})
        for port, bits in cell.get("connections", {}).items():
            if directions.get(port) != "output":
                continue
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if bit in drivers:
                    raise CheckError(f"net bit {bit} has two drivers, {drivers[bit][0]} and {name}")
                drivers[bit] = (name, cell["type"])
        cells[name] = cell
    return Netlist(cells, drivers)


def read_netlist(sources, liberties, top):
    for path in sources:
        if not os.path.isfile(path):
            raise CheckError(f"{path} does not exist")
    with tempfile.TemporaryDirectory() as work:
        return netlist_from_json(run_yosys(sources, liberties, top, work), top)


def compare(rtl, netlist, label):
    expected = rtl.avdyn_cells()
    if not expected:
        raise CheckError("the RTL names no Avdyn cell")
    found = netlist.avdyn_cells()
    errors = []

    # Every Avdyn instance that the RTL names, with its type
    for name, cell in sorted(expected.items()):
        if name not in found:
            errors.append(f"{label}: {name} ({cell['type']}) is named in the RTL and missing")
        elif found[name]["type"] != cell["type"]:
            errors.append(f"{label}: {name} is {found[name]['type']}, the RTL names {cell['type']}")

    # No Avdyn instance that the RTL does not name
    for name, cell in sorted(found.items()):
        if name not in expected:
            errors.append(f"{label}: {name} ({cell['type']}) is not named in the RTL")

    # Each CLK net is driven by the instance that drives it in the RTL
    for name in sorted(set(found) & set(expected)):
        try:
            want = rtl.clock_driver(name)
            have = netlist.clock_driver(name)
        except CheckError as error:
            errors.append(f"{label}: {error}")
            continue

        # Yosys names the cells of inferred logic with a leading $, and synthesis renames them
        if want[0].startswith("$"):
            errors.append(f"{label}: the RTL drives {name}.{CLOCK_PIN} from inferred logic; "
                          f"drive each CLK net from a kit cell instantiated by name")
            continue
        if have[0] != want[0]:
            errors.append(f"{label}: {name}.{CLOCK_PIN} is driven by {have[0]} ({have[1]}), "
                          f"the RTL drives it from {want[0]} ({want[1]})")
    return errors, len(found)


def main():
    parser = argparse.ArgumentParser(description="Check that a block netlist keeps the Avdyn instances of its RTL")
    parser.add_argument("--rtl", action="append", required=True, help="RTL source (repeat for each)")
    parser.add_argument("--liberty", action="append", required=True, help="Liberty of every cell (repeat)")
    parser.add_argument("--top", required=True)
    parser.add_argument("netlists", nargs="+", help="synthesised or routed Verilog netlists")
    args = parser.parse_args()

    try:
        for path in args.liberty:
            if not os.path.isfile(path):
                raise CheckError(f"{path} does not exist")
        print(f"block_check: reading the RTL of {args.top}", flush=True)
        rtl = read_netlist(args.rtl, args.liberty, args.top)
        failed = False
        for path in args.netlists:
            print(f"block_check: checking {path}", flush=True)
            errors, count = compare(rtl, read_netlist([path], args.liberty, args.top), path)
            for error in errors:
                print(f"block_check: {error}", file=sys.stderr)
            if errors:
                failed = True
            else:
                print(f"block_check: {count} Avdyn instances as in the RTL, each CLK net driven as in the RTL")
    except CheckError as error:
        print(f"block_check: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
