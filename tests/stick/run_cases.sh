#!/usr/bin/env bash
# Stick source cases
set -u
avdyn=$(realpath "${1:?usage: run_cases.sh AVDYN [CASES_DIR]}")
cases=${2:-tests/cases/stick}
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

fail() {
    echo "stick: $1 ... FAILED: $2"
    failed=$((failed + 1))
}

# Run every case: the tool must refuse it with each expected line and write nothing
for expect in "$cases"/*.expect; do
    name=$(basename "$expect" .expect)
    sources=("$cases/$name.stick")
    lines=()
    garbled=""
    while IFS= read -r line || [ -n "$line" ]; do
        case "$line" in
            "sources "*) read -r -a listed <<< "${line#sources }"; sources=("${listed[@]/#/$cases/}") ;;
            "error "*) lines+=("${line#error }") ;;
            "") ;;
            *) garbled="unknown line '$line'" ;;
        esac
    done < "$expect"
    [ ${#lines[@]} -gt 0 ] || garbled="no 'error' line"
    if [ -n "$garbled" ]; then
        fail "$name" "$expect: $garbled"
        continue
    fi

    out="$work/$name"
    "$avdyn" layout --out "$out" --library-lef "$out/lef/library.lef" "${sources[@]}" > "$work/$name.stdout" 2> "$work/$name.stderr"
    status=$?
    if [ "$status" -ne 1 ]; then
        fail "$name" "exit status $status, expected 1 ($(head -c 300 "$work/$name.stderr"))"
        continue
    fi
    missing=""
    for text in "${lines[@]}"; do
        grep -qF -- "$text" "$work/$name.stderr" || missing="$text"
    done
    if [ -n "$missing" ]; then
        fail "$name" "the message lacks '$missing'; it was: $(cat "$work/$name.stderr")"
        continue
    fi
    if [ -n "$(find "$out" -type f 2> /dev/null)" ]; then
        fail "$name" "files were written: $(find "$out" -type f | tr '\n' ' ')"
        continue
    fi
    echo "stick: $name ... ok"
    passed=$((passed + 1))
done

# Run the tool from outside the repository, where only its own install can give the template
(cd "$work" && "$avdyn" layout --out "$work/outside" "$root/cells/avd_nor2a_1.stick" > "$work/outside.log" 2>&1)
if [ $? -eq 0 ] && [ -s "$work/outside/gds/avd_nor2a_1.gds" ]; then
    echo "stick: run from outside the repository ... ok"
    passed=$((passed + 1))
else
    fail "run from outside the repository" "$(tail -3 "$work/outside.log")"
fi

echo "stick cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
