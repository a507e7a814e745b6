# Avdyn block route log check

import argparse
import os
import re
import sys

AVDYN_PREFIX = "avd_"
NO_ACCESS = "DRT-0073"
NO_ACCESS_LINE = re.compile(r"\[(WARNING|ERROR) DRT-0073\] No access point for (\S+)/([^/\s]+?)(?: \((\S+)\))?\.")
# OpenROAD's Tcl shell repeats the message ID when the error stops the script
NO_ACCESS_STOP = re.compile(r"Error: \S+, \d+ DRT-0073")
PIN_ACCESS_START = "[INFO DRT-0165] Start pin access."
PIN_ACCESS_END = "[INFO DRT-0166] Complete pin access."
VIOLATIONS = "DRT-0199"
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\] +Number of violations = (0|[1-9]\d*)\.")
ROUTE_END = "[INFO DRT-0198] Complete detail routing."


class CheckError(Exception):
    pass


def read_log(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read: {error}")


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def access_errors(lines, path):
    """Name every pin without an access point, and check that pin access ran to its end otherwise."""
    errors = []
    started = False
    ended = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if line == PIN_ACCESS_START:
            started = True
        elif line == PIN_ACCESS_END:
            ended = True
        elif NO_ACCESS_STOP.fullmatch(line):
            if not errors:
                errors.append(f"{path}:{number}: the flow stopped on {NO_ACCESS} without naming a pin")
        elif NO_ACCESS in line:
            match = NO_ACCESS_LINE.fullmatch(line)
            if not match:
                raise CheckError(f"{path}:{number}: unparsed {NO_ACCESS} line: {line}")
            instance, pin, master = unescape(match.group(2)), match.group(3), match.group(4)
            if master is None:
                owner = f"instance {instance}, whose cell the log does not name"
            elif master.startswith(AVDYN_PREFIX):
                owner = f"Avdyn instance {instance} ({master})"
            else:
                owner = f"kit instance {instance} ({master}), which fails the block as well"
            errors.append(f"{path}:{number}: {NO_ACCESS}: no access point for pin {pin} of {owner}")

    # A log without pin access, or one cut short before its end, has not been judged
    if not started:
        raise CheckError(f"{path} holds no pin access (no DRT-0165 line)")
    if not ended and not errors:
        raise CheckError(f"{path}: pin access did not complete (no DRT-0166 line) and names no pin")
    return errors


def final_violations(lines, path):
    """Return the violation count of the last detailed routing iteration, which must be followed by its end."""
    count = None
    counted_at = 0
    ended_at = 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if VIOLATIONS in line:
            match = VIOLATIONS_LINE.fullmatch(line)
            if not match:
                raise CheckError(f"{path}:{number}: unparsed {VIOLATIONS} line: {line}")
            count = int(match.group(1))
            counted_at = number
        elif line == ROUTE_END:
            ended_at = number
    if count is None:
        raise CheckError(f"{path} gives no violation count of detailed routing (no DRT-0199 line)")
    if ended_at < counted_at:
        raise CheckError(f"{path}: detailed routing did not complete after its last count (no DRT-0198 line)")
    return count


def check_log(path, detailed):
    lines = read_log(path)
    errors = access_errors(lines, path)
    if detailed and not errors:
        count = final_violations(lines, path)
        if count > 0:
            noun = "violation" if count == 1 else "violations"
            errors.append(f"{path}: {count} {noun} after detailed routing, none allowed")
        else:
            print(f"block_route_log: {path}: every pin has an access point, 0 violations after detailed routing")
    elif not errors:
        print(f"block_route_log: {path}: every pin has an access point")
    return errors


def main():
    parser = argparse.ArgumentParser(
        description="Check the block's route logs: no pin without an access point (DRT-0073), "
                    "and no violation left by the detailed router")
    parser.add_argument("--global-route", action="append", default=[], metavar="LOG",
                        help="log of pin access and global routing (5_1_grt.log)")
    parser.add_argument("--detailed-route", action="append", default=[], metavar="LOG",
                        help="log of detailed routing (5_2_route.log)")
    args = parser.parse_args()
    if not args.global_route and not args.detailed_route:
        parser.error("give at least one log")

    failed = False
    for path, detailed in [(path, False) for path in args.global_route] + \
                          [(path, True) for path in args.detailed_route]:
        print(f"block_route_log: reading {path}", flush=True)
        try:
            errors = check_log(path, detailed)
        except CheckError as error:
            errors = [str(error)]
        for error in errors:
            print(f"block_route_log: {error}", file=sys.stderr)
        failed = failed or bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
