#!/usr/bin/env bash
# Characteriser failures: each run must stop with its message and write no Liberty
set -u
avdyn=$(realpath "${1:?usage: run_failures.sh AVDYN}")
cases=tests/cases/char
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0
corner=tt,tt,1.2,25,sg13g2_stdcell_typ_1p20V_25C

# Run one case and look for its message
expect_failure() {
    local name=$1 message=$2
    shift 2
    echo "char: $name ..."
    rm -rf "$work/out" "$work/char"
    if "$avdyn" char --jobs 2 --corner "$corner" --lef "$cases" --work "$work/char" --out "$work/out" \
        "$@" cells/avd_nor2a_1.stick > "$work/$name.log" 2>&1; then
        echo "char: $name ... FAILED: avdyn char passed"
        failed=$((failed + 1))
    elif ! grep -qF -- "$message" "$work/$name.log"; then
        echo "char: $name ... FAILED: no '$message' in:"
        tail -5 "$work/$name.log"
        failed=$((failed + 1))
    elif [ -e "$work/out/avdyn_tt.lib" ]; then
        echo "char: $name ... FAILED: a Liberty file was written"
        failed=$((failed + 1))
    else
        echo "char: $name ... ok"
        passed=$((passed + 1))
    fi
}

expect_failure missing_netlist "no extracted netlist $work/none/avd_nor2a_1.spice" --netlists "$work/none"
expect_failure no_convergence "the simulation did not converge" --netlists "$cases/nonconverge"
expect_failure crawl "reached the bound of 100000 time points" --netlists "$cases/crawl"
expect_failure garbled_output "'2.2E-1O' is not a number" --netlists "$cases/nonconverge" --ngspice "$(realpath $cases/garbled_ngspice.sh)"
expect_failure missing_ngspice "cannot run $work/no_ngspice" --netlists "$cases/nonconverge" --ngspice "$work/no_ngspice"
expect_failure wrong_kit_corner "nom_voltage is 1.2 V, but corner low is at 1.08 V" --netlists "$cases/nonconverge" \
    --corner low,tt,1.08,25,sg13g2_stdcell_typ_1p20V_25C

expect_failure twice_named_corner "corner tt is given twice" --netlists "$cases/nonconverge" --corner "$corner"
expect_failure library_name "--library 1x is no name" --library 1x
expect_failure library_name_dash "--library avdyn-dco is no name" --library avdyn-dco

echo "char: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
