#!/usr/bin/env bash
# Route log cases
set -u
cases=tests/cases/block/route_log
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Run one case: name, expected exit status, expected text (empty for a pass), then the arguments of the check
check() {
    local name=$1 status=$2 text=$3
    shift 3
    python3 scripts/block_route_log.py "$@" > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -ne "$status" ]; then
        echo "route log: $name ... FAILED: exit status $got, expected $status: $(tail -3 "$work/$name.out")"
        failed=$((failed + 1))
    elif [ -n "$text" ] && ! grep -qF -- "$text" "$work/$name.out"; then
        echo "route log: $name ... FAILED: the output lacks '$text': $(cat "$work/$name.out")"
        failed=$((failed + 1))
    else
        echo "route log: $name ... ok"
        passed=$((passed + 1))
    fi
}

# Logs recorded from a clean route of the block without slices, whose detailed router counts 11, 6 and
# 0 violations. The other cases are these logs, or the recorded log of the block that stopped on IN of a
# slice, with a line changed.
check clean 0 "clean_route.txt: every pin has an access point, 0 violations after detailed routing" \
    --global-route $cases/clean_grt.txt --detailed-route $cases/clean_route.txt

# Pins without an access point
check avdyn_pin 1 "avdyn_pin.txt:82: DRT-0073: no access point for pin IN of Avdyn instance gen_slice[0].u_slice (avd_dcoseg8)" \
    --global-route $cases/avdyn_pin.txt
check kit_pin 1 "kit_pin.txt:82: DRT-0073: no access point for pin A of kit instance _142_ (sg13g2_nand2_1), which fails the block as well" \
    --global-route $cases/kit_pin.txt
check warning_avdyn_pin 1 "DRT-0073: no access point for pin OUT of Avdyn instance gen_slice[1].u_slice (avd_dcoseg8)" \
    --detailed-route $cases/warning_avdyn_pin.txt
check avdyn_and_kit_avdyn 1 "no access point for pin EN of Avdyn instance gen_slice[0].u_slice (avd_dcoseg8)" \
    --global-route $cases/avdyn_and_kit.txt
check avdyn_and_kit_kit 1 "no access point for pin B of kit instance _093_ (sg13g2_nor2_1)" \
    --global-route $cases/avdyn_and_kit.txt
check no_master 1 "no access point for pin IN of instance gen_slice[0].u_slice, whose cell the log does not name" \
    --global-route $cases/no_master.txt
check unparsed_no_access 1 "unparsed DRT-0073 line" --global-route $cases/unparsed_no_access.txt

# Violations left by the detailed router, the last count in each order, and counts that cannot be read
check one_violation 1 "1 violation after detailed routing, none allowed" --detailed-route $cases/one_violation.txt
check counts_rising 1 "11 violations after detailed routing, none allowed" --detailed-route $cases/counts_rising.txt
check route_unfinished 1 "detailed routing did not complete after its last count" --detailed-route $cases/route_unfinished.txt
check no_count 1 "gives no violation count of detailed routing" --detailed-route $cases/no_count.txt
check unparsed_count 1 "unparsed DRT-0199 line" --detailed-route $cases/unparsed_count.txt

# Logs that are missing, cut short or garbled
check missing 1 "$cases/absent.txt does not exist" --global-route $cases/absent.txt
check missing_route 1 "$cases/absent.txt does not exist" --global-route $cases/clean_grt.txt --detailed-route $cases/absent.txt
check truncated 1 "pin access did not complete (no DRT-0166 line) and names no pin" --global-route $cases/truncated.txt
check no_pin_access 1 "holds no pin access (no DRT-0165 line)" --global-route $cases/no_pin_access.txt
check garbled 1 "garbled.txt cannot be read" --global-route $cases/garbled.txt
check no_log 2 "give at least one log"

echo "route log: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
