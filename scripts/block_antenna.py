# Avdyn block antenna check

import argparse
import os
import re
import sys

AVDYN_PREFIX = "avd_"
TOLERANCE = 1e-6
NUMBER = re.compile(r"(0|[1-9]\d*)(\.\d{0,5}[1-9])?")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
REQUIRED = {"INPUT": ("gate", "ANTENNAGATEAREA"), "OUTPUT": ("diff", "ANTENNADIFFAREA")}
KINDS = {"gate": "gate area", "diff": "diffusion area"}


class CheckError(Exception):
    pass


class Pin:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.direction = None
        self.use = "SIGNAL"
        self.figures = {"gate": {}, "diff": {}}


class Macro:
    def __init__(self, name):
        self.name = name
        self.pins = {}


def show(area):
    return f"{area:.6f}".rstrip("0").rstrip(".")


def parse_area(text, where):
    if not NUMBER.fullmatch(text):
        raise CheckError(f"{where}: malformed number '{text}'")
    area = float(text)
    if area <= 0:
        raise CheckError(f"{where}: an antenna area must be above zero, not {text}")
    return area


def parse_antenna(tokens, pin, macro, where):
    keyword = tokens[0]
    if keyword == "ANTENNAMODEL" and tokens[1:] == ["OXIDE1", ";"]:
        return

    # Accept the kit's form alone (keyword, area, LAYER, layer name and semicolon)
    kind = {"ANTENNAGATEAREA": "gate", "ANTENNADIFFAREA": "diff"}.get(keyword)
    if kind is None or len(tokens) != 5 or tokens[2] != "LAYER" or tokens[4] != ";":
        raise CheckError(f"{where}: unparsed antenna statement in {macro.name} pin {pin.name}: {' '.join(tokens)}")
    area = parse_area(tokens[1], where)
    layer = tokens[3]
    if layer in pin.figures[kind]:
        raise CheckError(f"{where}: {macro.name} pin {pin.name} gives a second {keyword} on {layer}")
    pin.figures[kind][layer] = area


def pin_problem(pin, macro, path):
    where = f"{path}:{pin.line}"
    if pin.use != "SIGNAL":
        return None
    if pin.direction is None:
        return f"{where}: {macro.name} pin {pin.name} has no DIRECTION"
    if pin.direction not in REQUIRED:
        return (f"{where}: {macro.name} pin {pin.name} is an {pin.direction} signal, "
                f"for which no antenna figure is defined")
    kind, keyword = REQUIRED[pin.direction]
    if not pin.figures[kind]:
        return f"{where}: {macro.name} pin {pin.name} is an {pin.direction} with no {keyword}"
    return None


def parse_lef(lines, path):
    macros = {}
    problems = []
    macro = None
    pin = None
    skipping = None
    group = None

    for number, raw in enumerate(lines, 1):
        tokens = raw.split("#", 1)[0].split()
        if not tokens:
            continue
        where = f"{path}:{number}"
        keyword = tokens[0]

        # Skip property definitions, which may hold a MACRO keyword of their own
        if skipping:
            if tokens == ["END", skipping]:
                skipping = None
            continue
        if macro is None:
            if keyword == "PROPERTYDEFINITIONS":
                skipping = keyword
            elif keyword == "MACRO":
                if len(tokens) != 2:
                    raise CheckError(f"{where}: malformed MACRO line: {raw.strip()}")
                macro = Macro(tokens[1])
                if macro.name.startswith(AVDYN_PREFIX):
                    if macro.name in macros:
                        raise CheckError(f"{where}: MACRO {macro.name} is given twice")
                    macros[macro.name] = macro
            continue

        # Pass over other macros to their END line
        if not macro.name.startswith(AVDYN_PREFIX):
            if tokens == ["END", macro.name]:
                macro = None
            continue

        # Close PORT and OBS groups on a bare END
        if group:
            if tokens == ["END"]:
                group = None
            elif keyword in ("END", "MACRO", "PIN"):
                raise CheckError(f"{where}: {group} of {macro.name} is not closed before: {raw.strip()}")
            continue

        if pin is None:
            if keyword == "PIN":
                if len(tokens) != 2:
                    raise CheckError(f"{where}: malformed PIN line: {raw.strip()}")
                if tokens[1] in macro.pins:
                    raise CheckError(f"{where}: {macro.name} gives PIN {tokens[1]} twice")
                pin = Pin(tokens[1], number)
                macro.pins[pin.name] = pin
            elif keyword == "OBS":
                group = keyword
            elif keyword == "END":
                if tokens != ["END", macro.name]:
                    raise CheckError(f"{where}: MACRO {macro.name} is closed by: {raw.strip()}")
                macro = None
            elif keyword == "MACRO":
                raise CheckError(f"{where}: MACRO {macro.name} is not closed before: {raw.strip()}")
            elif keyword.startswith("ANTENNA"):
                raise CheckError(f"{where}: unparsed antenna statement in {macro.name}: {raw.strip()}")
            continue

        # Read the statements of a pin
        if keyword == "PORT":
            group = keyword
        elif keyword == "DIRECTION":
            if len(tokens) < 3 or tokens[1] not in DIRECTIONS or tokens[-1] != ";":
                raise CheckError(f"{where}: malformed DIRECTION line: {raw.strip()}")
            pin.direction = tokens[1]
        elif keyword == "USE":
            if len(tokens) != 3 or tokens[2] != ";":
                raise CheckError(f"{where}: malformed USE line: {raw.strip()}")
            pin.use = tokens[1]
        elif keyword.startswith("ANTENNA"):
            parse_antenna(tokens, pin, macro, where)
        elif keyword == "END":
            if tokens != ["END", pin.name]:
                raise CheckError(f"{where}: PIN {pin.name} of {macro.name} is closed by: {raw.strip()}")
            problem = pin_problem(pin, macro, path)
            if problem:
                problems.append(problem)
            pin = None
        elif keyword in ("PIN", "MACRO"):
            raise CheckError(f"{where}: PIN {pin.name} of {macro.name} is not closed before: {raw.strip()}")

    if macro is not None:
        raise CheckError(f"{path}: the file ends inside MACRO {macro.name}")
    if skipping:
        raise CheckError(f"{path}: the file ends inside {skipping}")
    if not macros:
        raise CheckError(f"{path}: the LEF holds no {AVDYN_PREFIX}* macro")

    # Report every signal pin without its figure at once
    if problems:
        raise CheckError("\n".join(problems))
    return macros


def read_lef(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}")
    return parse_lef(lines, path)


def compare_figures(label, kind, wanted, found):
    errors = []
    held = {}
    for area, layer in found:
        if layer in held:
            errors.append(f"{label}: the database holds two {KINDS[kind]}s on {layer}")
        held[layer] = area
    for layer, area in sorted(wanted.items()):
        if layer not in held:
            errors.append(f"{label}: the database has no {KINDS[kind]} on {layer}, the LEF gives {show(area)} um2")
        elif abs(held[layer] - area) > TOLERANCE:
            errors.append(f"{label}: the database holds {KINDS[kind]} {show(held[layer])} um2 on {layer}, "
                          f"the LEF gives {show(area)} um2")
    for layer in sorted(set(held) - set(wanted)):
        errors.append(f"{label}: the database holds {KINDS[kind]} {show(held[layer])} um2 on {layer}, "
                      f"which the LEF does not give")
    return errors


def check_instances(instances, macros):
    """Compare plain instance records, as made by instance_records, with the parsed LEF."""
    if not instances:
        raise CheckError("the database has no Avdyn instance")
    errors = []
    counts = {"INPUT": 0, "OUTPUT": 0}

    for instance, master, pins in instances:
        macro = macros.get(master)
        if macro is None:
            errors.append(f"{instance} ({master}): the LEF has no MACRO {master}")
            continue
        seen = set()
        for name, direction, gate, diff in pins:
            label = f"{instance} ({master}) pin {name}"
            seen.add(name)
            pin = macro.pins.get(name)
            if pin is None or pin.use != "SIGNAL":
                errors.append(f"{label}: the LEF gives no signal pin {name}")
                continue
            if direction != pin.direction:
                errors.append(f"{label}: the database has direction {direction}, the LEF {pin.direction}")
                continue
            pin_errors = compare_figures(label, "gate", pin.figures["gate"], gate)
            pin_errors += compare_figures(label, "diff", pin.figures["diff"], diff)
            errors += pin_errors
            if not pin_errors:
                counts[direction] += 1

        # Flag signal pins of the LEF that the database master lacks
        for name, pin in sorted(macro.pins.items()):
            if pin.use == "SIGNAL" and name not in seen:
                errors.append(f"{instance} ({master}) pin {name}: the database master has no signal pin {name}")
    return errors, counts


def layer_figures(pairs):
    return [(area, layer.getName() if layer else "no layer") for area, layer in pairs]


def instance_records(block):
    records = []
    for instance in block.getInsts():
        master = instance.getMaster()
        if not master.getName().startswith(AVDYN_PREFIX):
            continue
        pins = []
        for mterm in master.getMTerms():
            if mterm.getSigType() != "SIGNAL":
                continue
            model = mterm.getDefaultAntennaModel()
            gate = layer_figures(model.getGateArea()) if model else []
            pins.append((mterm.getName(), mterm.getIoType(), gate, layer_figures(mterm.getDiffArea())))
        records.append((instance.getName(), master.getName(), pins))
    return sorted(records)


def trial_read(odb, path):
    # Read the file once in a child first, because read_db aborts the whole process on a bad file
    sys.stdout.flush()
    sys.stderr.flush()
    read_end, write_end = os.pipe()
    child = os.fork()
    if child == 0:
        status = 1
        try:
            os.close(read_end)
            os.dup2(write_end, 1)
            os.dup2(write_end, 2)
            odb.read_db(odb.dbDatabase.create(), path)
            status = 0
        except BaseException as error:
            print(f"what(): {error}", file=sys.stderr, flush=True)
        finally:
            os._exit(status)
    os.close(write_end)
    with os.fdopen(read_end, errors="replace") as handle:
        output = handle.read()
    _, status = os.waitpid(child, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        reasons = [line.split("what():", 1)[1].strip() for line in lines if "what():" in line]
        reason = reasons[0] if reasons else (lines[0] if lines else "no message")
        raise CheckError(f"{path} cannot be read as an OpenROAD database: {reason}")


def read_block(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    if not os.access(path, os.R_OK):
        raise CheckError(f"{path} cannot be read")
    try:
        import odb
    except ImportError:
        raise CheckError("the odb module is missing; run this script with openroad -python")

    trial_read(odb, path)
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise CheckError(f"{path} holds no block")
    return block


def main():
    parser = argparse.ArgumentParser(
        prog="openroad -python -exit scripts/block_antenna.py",
        description="Check that every signal pin of every Avdyn instance in a routed database carries the "
                    "antenna figures of the library LEF. OpenROAD passes the words after the script name "
                    "to it as sys.argv.")
    parser.add_argument("odb", help="routed OpenROAD database (.odb)")
    parser.add_argument("lef", help="library LEF that gives the antenna figures of the avd_* macros")
    args = parser.parse_args()

    try:
        print(f"block_antenna: reading {args.lef}", flush=True)
        macros = read_lef(args.lef)
        pins = sum(1 for macro in macros.values() for pin in macro.pins.values() if pin.use == "SIGNAL")
        print(f"block_antenna: {len(macros)} Avdyn macros with {pins} signal pins, each with its antenna figure",
              flush=True)

        print(f"block_antenna: reading {args.odb}", flush=True)
        instances = instance_records(read_block(args.odb))
        print(f"block_antenna: checking {len(instances)} Avdyn instances", flush=True)
        errors, counts = check_instances(instances, macros)
    except CheckError as error:
        for line in str(error).splitlines():
            print(f"block_antenna: {line}", file=sys.stderr)
        return 1

    for error in errors:
        print(f"block_antenna: {error}", file=sys.stderr)
    if errors:
        print(f"block_antenna: {len(errors)} pin figures of {args.odb} differ from the LEF", file=sys.stderr)
        return 1
    print(f"block_antenna: {counts['INPUT']} Avdyn input pins and {counts['OUTPUT']} output pins "
          f"of {len(instances)} instances carry the LEF's antenna figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
