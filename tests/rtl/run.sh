#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "FAIL $tool not found"
    exit 1
  fi
done

failed=0
count=0
for bench in "$here"/test_*.sv; do
  name=$(basename "$bench" .sv)
  count=$((count + 1))

  # The bench comes first so that the RTL, which has no timescale, takes the bench's.
  if ! iverilog -g2012 -Wall -Wno-timescale -s "$name" -o "$build/$name.vvp" \
      "$bench" "$root"/rtl/*.sv "$root"/benches/cosim/dorilo_ctrl_cosim.sv \
      > "$build/$name.compile.log" 2>&1; then
    echo "FAIL $name: compile error"
    sed 's/^/  /' "$build/$name.compile.log"
    failed=$((failed + 1))
    continue
  fi
  if [ -s "$build/$name.compile.log" ]; then
    sed 's/^/  /' "$build/$name.compile.log"
  fi

  vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1
  status=$?
  verdict=$(grep -E "^(PASS|FAIL) $name" "$build/$name.log" | tail -n 1)
  if [ $status -eq 0 ] && [ "$verdict" = "PASS $name" ]; then
    echo "$verdict"
  else
    sed 's/^/  /' "$build/$name.log"
    echo "${verdict:-FAIL $name: no verdict (vvp exit $status)}"
    failed=$((failed + 1))
  fi
done

if [ $count -eq 0 ]; then
  echo "FAIL no testbench found in $here"
  exit 1
fi
echo "$((count - failed)) of $count testbenches passed"
[ $failed -eq 0 ]
