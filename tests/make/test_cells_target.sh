#!/usr/bin/env bash
# Cells target: only the named cells are laid out, and the library LEF is left alone
set -u
avdyn="$1"
scratch=$(mktemp -d -t avdyn_cells_target_XXXXXX)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0
check() {
    if eval "$2"; then echo "make: $1 ... ok"; passed=$((passed + 1)); else echo "make: $1 ... FAILED"; failed=$((failed + 1)); fi
}

# Run the target without a list
echo "make: running the cells target without CELLS_ONLY"
output=$(make --no-print-directory -o tool cells BUILD="$scratch" AVDYN="$avdyn" 2>&1)
status=$?
echo "$output" | tail -2
check "an empty list fails" '[ "$status" -ne 0 ]'
check "it says that CELLS_ONLY is not set" 'echo "$output" | grep -q "CELLS_ONLY is not set"'
check "it writes nothing" '[ -z "$(ls -A "$scratch")" ]'

# Lay out one cell into the scratch folder, beside a library LEF that must not change
echo "make: running the cells target with CELLS_ONLY=avd_nor2a_1"
mkdir -p "$scratch/lef"
echo "stand-in library LEF" > "$scratch/lef/avdyn.lef"
output=$(make --no-print-directory -o tool cells CELLS_ONLY=avd_nor2a_1 BUILD="$scratch" AVDYN="$avdyn" 2>&1)
status=$?
echo "$output" | tail -2
check "one cell passes" '[ "$status" -eq 0 ]'
check "it writes the cell's GDS alone" '[ "$(cd "$scratch/gds" && ls)" = "avd_nor2a_1.gds" ]'
check "it writes the cell's LEF beside the library LEF" '[ "$(cd "$scratch/lef" && ls | tr "\n" " ")" = "avd_nor2a_1.lef avdyn.lef " ]'
check "the library LEF is unchanged" '[ "$(cat "$scratch/lef/avdyn.lef")" = "stand-in library LEF" ]'
check "the LEF holds that macro" 'grep -q "^MACRO avd_nor2a_1$" "$scratch/lef/avd_nor2a_1.lef"'

# Name a cell that has no stick source
echo "make: running the cells target with an unknown cell"
output=$(make --no-print-directory -o tool cells CELLS_ONLY=avd_none_1 BUILD="$scratch" AVDYN="$avdyn" 2>&1)
status=$?
echo "$output" | tail -2
check "an unknown cell fails" '[ "$status" -ne 0 ]'

echo "make: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
