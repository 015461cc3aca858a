#!/usr/bin/env bash
set -euo pipefail
work=${SIGNOFF_DIR:-$(mktemp -d)}
iverilog -g2012 -Wall -Wno-timescale -s reset_test -o "$work/reset_test.vvp" benches/logic/reset_test.sv rtl/*.sv
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log"
grep -q '^unknown_outputs = [0-9]' "$work/reset_test.log"
