#!/usr/bin/env bash
# Double-height row cases
set -u
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Refuse to go on without OpenROAD or the platform
if ! command -v openroad > /dev/null; then
    echo "row cases: openroad is not on PATH" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:?FLOW_HOME must be set}/platforms/ihp-sg13g2/pdn.tcl" ]; then
    echo "row cases: $FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl does not exist" >&2
    exit 1
fi

# Run one case of tests/block/row_case.tcl: name, expected exit status, then each text that the output must hold
check() {
    local name=$1 status=$2
    shift 2
    ROW_CASE=$name openroad -no_init -no_splash -exit tests/block/row_case.tcl > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -ne "$status" ]; then
        echo "row cases: $name ... FAILED: exit status $got, expected $status: $(tail -3 "$work/$name.out")"
        failed=$((failed + 1))
        return
    fi
    local text
    for text in "$@"; do
        if ! grep -qF -- "$text" "$work/$name.out"; then
            echo "row cases: $name ... FAILED: the output lacks '$text': $(grep -v '^\[INFO' "$work/$name.out")"
            failed=$((failed + 1))
            return
        fi
    done
    echo "row cases: $name ... ok"
    passed=$((passed + 1))
}

# Rails of the platform's power grid with the double-height rows held back, and without
check rails 0 "rows: 27 before the power grid, 27 after it" "rails: 0 of 19 Metal1 rails on the wrong net"
check rails_unhidden 0 "rails: 5 of 19 Metal1 rails on the wrong net" \
    "rails: VDD at y = 34.02 um, where the CoreSite rows put VSS"
check restore_only 1 "no rows were held back"

# Chain of taps and slices, moved past a via stack of the power grid at the left of the row
check place 0 "chain: avdyn_tap_0 avd_tapdh_1 R0 40320 26460" "chain: u_slice_0 avd_dcoseg8 R0 40800 26460" \
    "chain: u_slice_1 avd_dcoseg8 R0 50880 26460" "chain: avdyn_tap_1 avd_tapdh_1 R0 60960 26460" \
    "chain: u_slice_2 avd_dcoseg8 R0 61440 26460" "chain: avdyn_tap_2 avd_tapdh_1 R0 71520 26460" \
    "chain: 0 vias of the power grid under the chain"

# Rows that hold the chain exactly, one site too short, or none at all, and a lower row in MX
check exact_core 0 "chain: avdyn_tap_2 avd_tapdh_1 R0 56640 26460" "3 slices and 3 taps fixed in ROW_0"
check narrow_core 1 "31.68 um of taps and slices find no room clear of the power grid in ROW_0"
check no_double_rows 1 "the floorplan has no R0 row of AvdynDoubleSite"
check lower_row_mx 1 "no R0 row of CoreSite starts at y = 26.46 um under ROW_0"

echo "row cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
