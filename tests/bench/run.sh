#!/usr/bin/env bash
# Views of a cell judged by a testbench
set -u
usage="usage: run.sh lef STICK LEF | liberty STICK LIB | layout AVDYN STICK | views AVDYN STICK NETLISTS"
stage=${1:?$usage}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
corner=tt,tt,1.2,25,sg13g2_stdcell_typ_1p20V_25C

fail() {
    echo "bench cell: $1 ... FAILED: $2"
    exit 1
}

# Read the cell name, testbench and signal pins of the stick source
read_source() {
    local source=$1
    [ -f "$source" ] || fail source "$source does not exist"
    local statements
    statements=$(sed 's/#.*//' "$source")
    cell=$(awk '$1 == "cell" && NF == 2 {print $2}' <<< "$statements")
    bench=$(awk '$1 == "bench" && NF == 2 {print $2}' <<< "$statements")
    read -r -a ports <<< "$(awk '$1 == "pin" && ($3 == "input" || $3 == "output" || $3 == "inout") {print $2}' <<< "$statements" | xargs)"
    read -r -a inputs <<< "$(awk '$1 == "pin" && $3 == "input" {print $2}' <<< "$statements" | xargs)"
    read -r -a outputs <<< "$(awk '$1 == "pin" && $3 == "output" {print $2}' <<< "$statements" | xargs)"
    [ -n "$cell" ] || fail source "$source names no cell"
    [ -n "$bench" ] || fail source "$source has no bench statement"
    [ ${#outputs[@]} -ge 2 ] || fail source "$source has ${#outputs[@]} output pins, and the case needs two or more"
}

# Check that every signal pin of the LEF has its direction
check_lef() {
    read_source "$1"
    local lef=$2 pin expected direction count
    [ -f "$lef" ] || fail lef "$lef does not exist"
    for pin in "${inputs[@]}" "${outputs[@]}"; do
        expected=INPUT
        [[ " ${outputs[*]} " == *" $pin "* ]] && expected=OUTPUT
        direction=$(awk -v cell="$cell" -v pin="$pin" '
            $1 == "MACRO" {macro = $2 == cell}
            macro && $1 == "PIN" {inside = $2 == pin}
            macro && inside && $1 == "DIRECTION" {print $2; exit}' "$lef")
        [ "$direction" = "$expected" ] || fail lef "$lef: PIN $pin has DIRECTION '${direction:-none}', not $expected"
        echo "bench cell: PIN $pin DIRECTION $expected ... ok"
    done
    count=$(grep -c "DIRECTION OUTPUT ;" "$lef")
    [ "$count" -eq ${#outputs[@]} ] || fail lef "$lef has $count output pins, the source ${#outputs[@]}"
}

# Check the Liberty cell: pins and capacitance in OpenSTA, ports in Yosys, and no logic model
check_liberty() {
    read_source "$1"
    local lib=$2 pin line group
    [ -f "$lib" ] || fail liberty "$lib does not exist"
    for tool in sta yosys; do
        command -v "$tool" > /dev/null || fail "$tool" "$tool is not on PATH"
    done

    echo "bench cell: reading $lib in OpenSTA"
    cat > "$work/read.tcl" << EOF
read_liberty {$lib}
set cell [get_lib_cells */$cell]
if {[llength \$cell] != 1} {
    puts "no cell $cell"
    exit 1
}
foreach pin [get_lib_pins */$cell/*] {
    puts "pin [get_property \$pin name] [get_property \$pin direction] [get_property \$pin capacitance]"
}
EOF
    sta -no_init -no_splash -exit "$work/read.tcl" > "$work/sta.log" 2>&1 || fail sta "$(tail -3 "$work/sta.log")"
    if grep -qiE "warning|error" "$work/sta.log"; then
        fail sta "$(grep -iE "warning|error" "$work/sta.log" | head -3)"
    fi
    for pin in "${outputs[@]}"; do
        grep -qE "^pin $pin output " "$work/sta.log" || fail sta "no output pin $pin in $(tr '\n' ' ' < "$work/sta.log")"
    done
    for pin in "${inputs[@]}"; do
        line=$(grep -E "^pin $pin input " "$work/sta.log") || fail sta "no input pin $pin in $(tr '\n' ' ' < "$work/sta.log")"
        awk '{exit !($4 > 0)}' <<< "$line" || fail sta "input pin $pin has no capacitance ($line)"
    done
    echo "bench cell: OpenSTA ... ok"

    echo "bench cell: reading $lib in Yosys"
    yosys -q -p "read_liberty -lib $lib; write_verilog -blackboxes -noattr $work/yosys.v" > "$work/yosys.log" 2>&1 ||
        fail yosys "$(tail -3 "$work/yosys.log")"
    if grep -qi "warning" "$work/yosys.log"; then
        fail yosys "$(grep -i "warning" "$work/yosys.log" | head -3)"
    fi
    for pin in "${inputs[@]}"; do
        grep -qE "^ *input $pin;" "$work/yosys.v" || fail yosys "no input $pin in the black box"
    done
    for pin in "${outputs[@]}"; do
        grep -qE "^ *output $pin;" "$work/yosys.v" || fail yosys "no output $pin in the black box"
    done
    echo "bench cell: Yosys ... ok"

    # Take the cell's group by counting braces
    group=$(awk -v cell="$cell" '
        !inside && $0 ~ "^ *cell \\(" cell "\\) *\\{" {inside = 1}
        inside {print; depth += gsub(/\{/, "{") - gsub(/\}/, "}"); if (depth == 0) exit}' "$lib")
    [ -n "$group" ] || fail liberty "$lib has no cell $cell"
    grep -qF "/* Judged by testbench $bench," <<< "$group" || fail liberty "cell $cell does not name testbench $bench"
    for word in "function :" "timing (" "internal_power (" "max_capacitance :"; do
        if grep -qF "$word" <<< "$group"; then
            fail liberty "cell $cell has '$word', and a cell judged by a testbench has no logic model"
        fi
    done
    grep -qE "^ *cell_leakage_power : " <<< "$group" || fail liberty "cell $cell has no cell_leakage_power"
    echo "bench cell: Liberty cell $cell ... ok"
}

lay_out() {
    local avdyn=$1 stick=$2
    echo "bench cell: laying out $stick"
    "$avdyn" layout --out "$work" "$stick" > "$work/layout.log" 2>&1 || fail layout "$(tail -3 "$work/layout.log")"
    read_source "$stick"
    check_lef "$stick" "$work/lef/$cell.lef"
}

case "$stage" in
    lef) check_lef "${2:?$usage}" "${3:?$usage}" ;;
    liberty) check_liberty "${2:?$usage}" "${3:?$usage}" ;;
    layout) lay_out "$(realpath "${2:?$usage}")" "${3:?$usage}" ;;
    views)
        avdyn=$(realpath "${2:?$usage}")
        stick=${3:?$usage}
        netlists=${4:?$usage}
        lay_out "$avdyn" "$stick"

        echo "bench cell: characterising $cell at tt from $netlists"
        "$avdyn" char --jobs 1 --corner "$corner" --netlists "$netlists" --lef "$work/lef" --work "$work/char" \
            --out "$work/views" "$stick" > "$work/char.log" 2>&1 || fail char "$(tail -3 "$work/char.log")"
        decks=$(ls "$work/char/tt/$cell" | xargs)
        [ "$decks" = "capacitance leakage" ] || fail char "ran the decks '$decks', not the capacitance and leakage alone"
        echo "bench cell: capacitance and leakage decks alone ... ok"
        check_liberty "$stick" "$work/views/avdyn_tt.lib"

        # Write the model, which holds the ports in the stick order and no behaviour
        echo "bench cell: writing the Verilog model"
        model=$work/views/avdyn.v
        "$avdyn" verilog --liberty "$work/views/avdyn_tt.lib" --out "$model" "$stick" > "$work/verilog.log" 2>&1 ||
            fail verilog "$(tail -3 "$work/verilog.log")"
        header="module $cell ($(printf '%s, ' "${ports[@]}" | sed 's/, $//'));"
        grep -qxF "$header" "$model" || fail verilog "no line '$header' in $model"
        comment=$(awk -v header="$header" '$0 == header {inside = 1} inside && /\/\// {print; exit}' "$model")
        [ "$comment" = "  // Judged by testbench $bench, so it has no logic model" ] ||
            fail verilog "the first comment of the module is '$comment'"
        if grep -qE "^ *(assign|specify|always)" "$model"; then
            fail verilog "the module of $cell has behaviour"
        fi
        command -v iverilog > /dev/null || fail verilog "iverilog is not on PATH"
        iverilog -g2012 -o "$work/model" "$model" > "$work/iverilog.log" 2>&1 || fail verilog "$(tail -3 "$work/iverilog.log")"
        echo "bench cell: Verilog model ... ok"

        # Refuse a Liberty without the cell
        if "$avdyn" verilog --liberty views/avdyn_tt.lib --out "$work/other.v" "$stick" > "$work/other.log" 2>&1; then
            fail verilog "a Liberty without $cell was taken"
        fi
        grep -qF "has no cell $cell" "$work/other.log" || fail verilog "$(tail -1 "$work/other.log")"
        echo "bench cell: Verilog from a Liberty without $cell refused ... ok"
        ;;
    *) echo "$usage" >&2; exit 2 ;;
esac
echo "bench cell: $stage ... ok"
