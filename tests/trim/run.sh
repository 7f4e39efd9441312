#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : build and run the trim controller testbench
# ----------------------------------------------------------------------------

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# ----------------------------------------------------------------------------
# Log judge
# ----------------------------------------------------------------------------

# Exit 1 for a failed check or an unknown output, 2 for a log whose summary
# is missing or disagrees with its PASS and FAIL lines. With --figures first
# on the command line, a sound log whose checks failed exits 0: the counts
# are then figures that signoff's rows judge, and only a log that can't be
# read is an error.
figures=0
if [ "${1:-}" = "--figures" ]; then
  figures=1
  shift
fi

finish() {
  if [ "$1" -eq 1 ] && [ "$figures" -eq 1 ]; then
    echo "note: failed checks and unknown outputs are left to the rows that read the counts"
    exit 0
  fi
  exit "$1"
}

judge() {
  awk '
    /^PASS /                 { passed++ }
    /^FAIL /                 { failed++ }
    /^checks = /             { checks = $3; seen_checks++ }
    /^failures = /           { failures = $3; seen_failures++ }
    /^unknown_outputs = /    { unknown = $3; seen_unknown++ }
    /^bench complete$/       { complete++ }
    END {
      if (seen_checks != 1 || seen_failures != 1 || seen_unknown != 1 || complete != 1) {
        print "error: summary missing or repeated"; exit 2
      }
      if (checks !~ /^[0-9]+$/ || failures !~ /^[0-9]+$/ || unknown !~ /^[0-9]+$/) {
        print "error: summary not numeric"; exit 2
      }
      if (checks == 0 || checks != passed + failed || failures != failed + 0) {
        printf "error: %d PASS and %d FAIL lines against checks = %s, failures = %s\n",
               passed, failed, checks, failures
        exit 2
      }
      if (failed > 0 || unknown > 0) {
        printf "result: fail (%d of %d checks, %s unknown outputs)\n", failed, checks, unknown
        exit 1
      }
      printf "result: pass (%d checks)\n", checks
      exit 0
    }' "$1"
}

# judge an existing log
if [ "${1:-}" = "--parse" ]; then
  [ -r "${2:-}" ] || { echo "error: no log to read"; exit 2; }
  judge "$2"
  finish $?
fi

# ----------------------------------------------------------------------------
# Build and simulate
# ----------------------------------------------------------------------------

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "error: $tool not found"; exit 2; }
done

# The column model's parameters at tt, written by the model bench
params=$root/model/params_tt_27C_1v20.txt
[ -r "$params" ] || { echo "error: no model parameters file $params"; exit 2; }

# work folder given, or a temporary one
if [ -n "${1:-}" ]; then
  work=$1
  mkdir -p "$work" || exit 2
else
  work=$(mktemp -d) || exit 2
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -Wall -o "$work/tarcol_trim_tb.vvp" -s tarcol_trim_tb \
  "$root/rtl/tarcol_trim.sv" "$root/model/tarcol_column.sv" "$here/tarcol_trim_tb.sv" \
  > "$work/build.log" 2>&1
status=$?
cat "$work/build.log"
if [ $status -ne 0 ]; then
  echo "error: iverilog failed"
  exit 2
fi

vvp -n "$work/tarcol_trim_tb.vvp" +params="$params" > "$work/sim.log" 2>&1
status=$?
cat "$work/sim.log"
if [ $status -ne 0 ]; then
  echo "error: vvp exited with $status"
  exit 2
fi

judge "$work/sim.log"
finish $?
