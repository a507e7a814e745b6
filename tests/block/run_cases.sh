#!/usr/bin/env bash
# Block check cases
set -u
cases=tests/cases/block
kit_lib="${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
python=$(python3 -c 'import sys; print(sys.executable)')
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Run one case: name, expected exit status, expected text (empty for a pass), RTL, netlist
check() {
    local name=$1 status=$2 text=$3 rtl=$4 netlist=$5
    env PATH="${check_path:-$PATH}" "$python" scripts/block_check.py --top top --rtl "$rtl" --liberty "$kit_lib" --liberty views/avdyn_tt.lib \
        "$netlist" > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -ne "$status" ]; then
        echo "block: $name ... FAILED: exit status $got, expected $status: $(tail -3 "$work/$name.out")"
        failed=$((failed + 1))
    elif [ -n "$text" ] && ! grep -qF -- "$text" "$work/$name.out"; then
        echo "block: $name ... FAILED: the output lacks '$text': $(cat "$work/$name.out")"
        failed=$((failed + 1))
    else
        echo "block: $name ... ok"
        passed=$((passed + 1))
    fi
}

check good 0 "2 Avdyn instances as in the RTL" $cases/rtl.v $cases/good.v
check mapped_extra 1 "_1_ (avd_nor2a_1) is not named in the RTL" $cases/rtl.v $cases/mapped_extra.v
check missing 1 "u_second (avd_nand2b_1) is named in the RTL and missing" $cases/rtl.v $cases/missing.v
check retyped 1 "u_first is avd_nand2b_1, the RTL names avd_nor2a_1" $cases/rtl.v $cases/retyped.v
check buffer_on_clk 1 "u_first.CLK is driven by rebuffer1 (sg13g2_buf_2), the RTL drives it from u_drive" \
    $cases/rtl.v $cases/buffer_on_clk.v
check other_driver 1 "u_second.CLK is driven by u_other (sg13g2_inv_1), the RTL drives it from u_drive_n" \
    $cases/rtl.v $cases/other_driver.v
check clk_open 1 "u_second: CLK is not connected to a net" $cases/rtl.v $cases/clk_open.v
check garbled 1 "yosys could not read" $cases/rtl.v $cases/garbled.v
check missing_netlist 1 "does not exist" $cases/rtl.v $cases/absent.v
check no_avdyn_rtl 1 "the RTL names no Avdyn cell" $cases/rtl_no_avdyn.v $cases/good.v
check inferred_driver 1 "the RTL drives u_first.CLK from inferred logic" $cases/rtl_inferred_driver.v $cases/good.v
check clk_tied 1 "u_first: CLK is tied to a constant" $cases/rtl.v $cases/clk_tied.v

# DCO slices, and a netlist that keeps the taps, which have no Liberty (ORFS writes 6_final.v without them)
check slices_good 0 "2 Avdyn instances as in the RTL" $cases/rtl_slices.v $cases/slices_good.v
check slices_buffer_on_clk 1 "u_slice_1.CLK is driven by place3 (sg13g2_buf_1), the RTL drives it from u_slice_drive (sg13g2_inv_4)" \
    $cases/rtl_slices.v $cases/slices_buffer_on_clk.v
check slices_with_tap 1 "avd_tapdh_1' referenced in module" $cases/rtl_slices.v $cases/slices_with_tap.v

# Run once more with an empty PATH, so that yosys is missing
mkdir -p "$work/empty"
check_path="$work/empty" check no_yosys 1 "yosys is not on PATH" $cases/rtl.v $cases/good.v

echo "block: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
