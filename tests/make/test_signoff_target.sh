#!/usr/bin/env bash
# Sign-off target: every configuration runs, the open list is printed, a failure is passed on
set -u
stand_in="$(pwd)/tests/cases/make/signoff_stand_in.sh"
passed=0
failed=0
check() {
    if eval "$2"; then echo "make: $1 ... ok"; passed=$((passed + 1)); else echo "make: $1 ... FAILED"; failed=$((failed + 1)); fi
}

# Run the target with the stand-in, which fails each configuration of the list with its status
run_target() {
    echo "make: running the signoff target with failures '$1'"
    output=$(AVDYN_FAILURES="$1" make --no-print-directory signoff SIGNOFF="$stand_in" 2>&1)
    status=$?
    echo "$output" | grep "^stand-in\|Error"
}
list_after_runs() {
    local list last_run
    list=$(echo "$output" | grep -n "^Open items (signoff/pending):" | cut -d: -f1)
    last_run=$(echo "$output" | grep -n "^stand-in" | tail -1 | cut -d: -f1)
    [ -n "$list" ] && [ -n "$last_run" ] && [ "$list" -gt "$last_run" ]
}
ran_both_in_order() {
    [ "$(echo "$output" | grep "^stand-in" | tr '\n' ' ')" = "stand-in signoff run signoff/avdyn.toml stand-in signoff run signoff/avdyn_static.toml " ]
}

echo "make: running the signoff target with a sign-off command that fails"
output=$(make --no-print-directory signoff SIGNOFF=false 2>&1)
status=$?
echo "$output" | tail -3
check "the failure is passed on" '[ "$status" -ne 0 ]'
check "the open list is printed" 'echo "$output" | grep -q "^Open items (signoff/pending):"'
check "the open list holds its rows" '[ "$(echo "$output" | grep -c "^plan:")" -eq "$(grep -c "^plan:" signoff/pending)" ]'

run_target "signoff/avdyn.toml=3"
check "a failed main configuration is passed on" '[ "$status" -ne 0 ] && echo "$output" | grep -q "Error 3$"'
check "the static configuration still runs after it" 'ran_both_in_order'
check "the open list follows both runs" 'list_after_runs'

run_target "signoff/avdyn_static.toml=4"
check "a failed static configuration is passed on" '[ "$status" -ne 0 ] && echo "$output" | grep -q "Error 4$"'
check "both configurations run, the main one first" 'ran_both_in_order'

run_target "signoff/avdyn.toml=3 signoff/avdyn_static.toml=4"
check "of two failures the first is passed on" 'echo "$output" | grep -q "Error 3$"'

run_target ""
check "two passing runs pass" '[ "$status" -eq 0 ]'
check "both configurations run when both pass" 'ran_both_in_order'

echo "make: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
