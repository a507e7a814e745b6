#!/usr/bin/env bash
# Zero-delay chain of the committed Verilog models
set -u
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
models=${1:-views/avdyn.v}

# Refuse to go on without the simulator or the models
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "verilog chain: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$models" ] || { echo "verilog chain: $models does not exist" >&2; exit 1; }

echo "verilog chain: compiling tests/verilog/chain_tb.v with $models"
iverilog -g2012 -o "$work/chain_tb" tests/verilog/chain_tb.v "$models" || exit 1
vvp -n "$work/chain_tb" | tee "$work/out.txt"
grep -qx "chain_tb: PASS" "$work/out.txt"
