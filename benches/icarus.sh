#!/usr/bin/env bash
set -euo pipefail

figure=$1
shift
testbench=$1
work=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$work"
image=$work/$figure.vvp
log=$work/$figure.log

# COMPILE AND RUN
rm -f "$image" "$log"
iverilog -g2012 -Wall -Wno-timescale -o "$image" "$@"
if ! vvp -n "$image" > "$log" 2>&1; then
  cat "$log" >&2
  echo "FAIL: the simulation of $testbench stopped with an error" >&2
  exit 1
fi

# FIGURE
# Every line that starts with the figure's name must be the one figure line, so that a garbled
# line never passes as a missing figure.
named=$(grep -c "^$figure\b" "$log" || true)
exact=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
if [ "$named" != 1 ] || [ "$exact" != 1 ]; then
  cat "$log" >&2
  echo "FAIL: $testbench printed $exact well-formed of $named '$figure' lines, expected exactly one" >&2
  exit 1
fi
grep -q '\$finish called' "$log" || { cat "$log" >&2; echo "FAIL: $testbench did not reach \$finish" >&2; exit 1; }
cat "$log"
