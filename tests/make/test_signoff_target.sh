#!/usr/bin/env bash
# Open list after a failed sign-off run
set -u
echo "make: running the signoff target with a sign-off command that fails"
output=$(make --no-print-directory signoff SIGNOFF=false 2>&1)
status=$?
echo "$output" | tail -3
passed=0
failed=0
check() {
    if eval "$2"; then echo "make: $1 ... ok"; passed=$((passed + 1)); else echo "make: $1 ... FAILED"; failed=$((failed + 1)); fi
}
check "the failure is passed on" '[ "$status" -ne 0 ]'
check "the open list is printed" 'echo "$output" | grep -q "^Open items (signoff/pending):"'
check "the open list holds its rows" '[ "$(echo "$output" | grep -c "^plan:")" -eq "$(grep -c "^plan:" signoff/pending)" ]'
echo "make: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
