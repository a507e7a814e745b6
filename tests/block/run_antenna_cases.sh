#!/usr/bin/env bash
# Block antenna cases
set -u
cases=tests/cases/block/antenna
kit_lef="${FLOW_HOME:?FLOW_HOME must be set}/platforms/ihp-sg13g2/lef"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Refuse to go on without OpenROAD or the kit LEF
if ! command -v openroad > /dev/null; then
    echo "block antenna: openroad is not on PATH" >&2
    exit 1
fi
for path in "$kit_lef/sg13g2_tech.lef" "$kit_lef/sg13g2_stdcell.lef"; do
    if [ ! -f "$path" ]; then
        echo "block antenna: $path does not exist" >&2
        exit 1
    fi
done

# Build a database from the kit LEF, a case LEF and a netlist: name, LEF, netlist
# The kit's cell LEF is read for its CoreSite and for the kit cells of no_avdyn.v.
build() {
    local name=$1 lef=$2 netlist=$3
    cat > "$work/$name.tcl" <<EOF
read_lef {$kit_lef/sg13g2_tech.lef}
read_lef {$kit_lef/sg13g2_stdcell.lef}
read_lef {$lef}
read_verilog {$netlist}
link_design top
write_db {$work/$name.odb}
EOF
    echo "block antenna: building $name.odb from $lef and $netlist"
    if ! openroad -no_init -no_splash -exit "$work/$name.tcl" > "$work/$name.build.log" 2>&1 \
        || [ ! -s "$work/$name.odb" ]; then
        echo "block antenna: building $name.odb FAILED: $(tail -3 "$work/$name.build.log")" >&2
        exit 1
    fi
}

# Run one case: name, expected exit status, expected text, database, LEF
check() {
    local name=$1 status=$2 text=$3 odb=$4 lef=$5
    ${runner:-openroad -python -exit} scripts/block_antenna.py "$odb" "$lef" > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -ne "$status" ]; then
        echo "block antenna: $name ... FAILED: exit status $got, expected $status: $(tail -3 "$work/$name.out")"
        failed=$((failed + 1))
    elif ! grep -qF -- "$text" "$work/$name.out"; then
        echo "block antenna: $name ... FAILED: the output lacks '$text': $(cat "$work/$name.out")"
        failed=$((failed + 1))
    else
        echo "block antenna: $name ... ok"
        passed=$((passed + 1))
    fi
}

build good $cases/good.lef $cases/good.v
build no_gate $cases/no_gate.lef $cases/good.v
build other_gate $cases/other_gate.lef $cases/good.v
build other_layer $cases/other_layer.lef $cases/good.v
build no_diff $cases/no_diff.lef $cases/good.v
build no_avdyn $cases/good.lef $cases/no_avdyn.v
echo "not an OpenROAD database" > "$work/garbled.odb"

# Passing case, and LEF pins without their figure
check good 0 "3 Avdyn input pins and 2 output pins of 2 instances carry the LEF's antenna figures" \
    "$work/good.odb" $cases/good.lef
check lef_no_gate 1 "avd_case_nand2 pin B is an INPUT with no ANTENNAGATEAREA" "$work/good.odb" $cases/no_gate.lef
check lef_no_diff 1 "avd_case_inv pin Y is an OUTPUT with no ANTENNADIFFAREA" "$work/good.odb" $cases/no_diff.lef

# Databases that lack a figure of the LEF or hold another one
check db_no_gate 1 "u_second (avd_case_nand2) pin B: the database has no gate area on Metal1, the LEF gives 0.110592 um2" \
    "$work/no_gate.odb" $cases/good.lef
check db_other_gate 1 "u_first (avd_case_inv) pin A: the database holds gate area 0.1353 um2 on Metal1, the LEF gives 0.1352 um2" \
    "$work/other_gate.odb" $cases/good.lef
check db_other_layer 1 "u_first (avd_case_inv) pin A: the database has no gate area on Metal1, the LEF gives 0.1352 um2" \
    "$work/other_layer.odb" $cases/good.lef
check db_no_diff 1 "u_first (avd_case_inv) pin Y: the database has no diffusion area on Metal1, the LEF gives 0.662 um2" \
    "$work/no_diff.odb" $cases/good.lef
check no_avdyn 1 "the database has no Avdyn instance" "$work/no_avdyn.odb" $cases/good.lef

# Files that are missing or cannot be read
check missing_odb 1 "$work/absent.odb does not exist" "$work/absent.odb" $cases/good.lef
check garbled_odb 1 "cannot be read as an OpenROAD database: database file is not an OpenDB Database" \
    "$work/garbled.odb" $cases/good.lef
check missing_lef 1 "$cases/absent.lef does not exist" "$work/good.odb" $cases/absent.lef
check garbled_lef 1 "the file ends inside MACRO avd_case_nand2" "$work/good.odb" $cases/garbled.lef
check malformed_number 1 "malformed number '0.11O592'" "$work/good.odb" $cases/malformed_number.lef
check unparsed_antenna 1 "unparsed antenna statement in avd_case_inv pin Y: ANTENNAPARTIALMETALAREA 0.905 LAYER Metal1 ;" \
    "$work/good.odb" $cases/unparsed_antenna.lef

# Run once under plain Python, where the odb module is missing
runner=python3 check no_odb_module 1 "the odb module is missing" "$work/good.odb" $cases/good.lef

echo "block antenna: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
