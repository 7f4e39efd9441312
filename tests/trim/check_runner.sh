#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_runner.sh : known answers for the testbench log judge
# ----------------------------------------------------------------------------

set -u

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d) || exit 2
trap 'rm -rf "$work"' EXIT

failed=0

expect() {
  local name=$1 wanted=$2 log=$3
  shift 3
  "$here/run.sh" "$@" --parse "$log" > /dev/null
  local got=$?
  if [ "$got" -eq "$wanted" ]; then
    echo "PASS $name"
  else
    echo "FAIL $name: exit $got, expected $wanted"
    failed=$((failed + 1))
  fi
}

summary() {
  printf 'checks = %s\nfailures = %s\nunknown_outputs = %s\nbench complete\n' "$1" "$2" "$3"
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

{ echo "PASS a"; echo "PASS b"; echo "PASS c"; summary 3 0 0; } > "$work/clean.log"
{ echo "PASS a"; echo "FAIL b detail"; echo "PASS c"; summary 3 1 0; } > "$work/one_failure.log"
{ echo "PASS a"; echo "PASS b"; echo "PASS c"; summary 3 0 2; } > "$work/unknown.log"
{ echo "PASS a"; echo "PASS b"; } > "$work/truncated.log"
{ echo "PASS a"; echo "PASS b"; summary 3 0 0; } > "$work/short.log"
{ echo "PASS a"; echo "FAIL b"; summary 2 0 0; } > "$work/hidden_failure.log"
{ echo "PASS a"; summary 1 0 0; summary 1 0 0; } > "$work/repeated.log"
{ echo "PASS a"; summary one 0 0; } > "$work/garbled.log"
summary 0 0 0 > "$work/empty.log"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

expect "clean log passes"            0 "$work/clean.log"
expect "failed check fails"          1 "$work/one_failure.log"
expect "unknown output fails"        1 "$work/unknown.log"
expect "truncated log is an error"   2 "$work/truncated.log"
expect "missing check is an error"   2 "$work/short.log"
expect "uncounted failure is an error" 2 "$work/hidden_failure.log"
expect "repeated summary is an error" 2 "$work/repeated.log"
expect "garbled count is an error"   2 "$work/garbled.log"
expect "no checks is an error"       2 "$work/empty.log"
expect "missing log is an error"     2 "$work/absent.log"

# With --figures a failed check is a figure for signoff, and a log that can't
# be read is still an error.
expect "figures: clean log passes"        0 "$work/clean.log" --figures
expect "figures: failed check is a count" 0 "$work/one_failure.log" --figures
expect "figures: unknown output is a count" 0 "$work/unknown.log" --figures
expect "figures: truncated log is an error" 2 "$work/truncated.log" --figures
expect "figures: garbled count is an error" 2 "$work/garbled.log" --figures
expect "figures: missing log is an error"   2 "$work/absent.log" --figures

# The simulator is hidden by a PATH that holds only the tools the script
# needs besides it.
mkdir -p "$work/bin"
for tool in awk bash cat dirname mkdir mktemp rm; do
  ln -s "$(command -v "$tool")" "$work/bin/$tool"
done
for mode in "" --figures; do
  PATH="$work/bin" "$here/run.sh" $mode "$work/build" > /dev/null
  got=$?
  if [ "$got" -eq 2 ]; then
    echo "PASS missing simulator is an error ${mode}"
  else
    echo "FAIL missing simulator is an error ${mode}: exit $got, expected 2"
    failed=$((failed + 1))
  fi
done

# A copy of the script in a tree without the model's parameters file
mkdir -p "$work/tree/tests/trim"
cp "$here/run.sh" "$work/tree/tests/trim/run.sh"
for mode in "" --figures; do
  output=$("$work/tree/tests/trim/run.sh" $mode "$work/build_tree")
  got=$?
  if [ "$got" -eq 2 ] && [[ $output == *"no model parameters file"* ]]; then
    echo "PASS missing parameters file is an error ${mode}"
  else
    echo "FAIL missing parameters file is an error ${mode}: exit $got, expected 2"
    failed=$((failed + 1))
  fi
done

# The same tree with a parameters file that the model can't read
root=$(cd "$here/../.." && pwd)
mkdir -p "$work/tree/rtl" "$work/tree/model"
cp "$root/rtl/tarcol_trim.sv" "$work/tree/rtl/"
cp "$root/model/tarcol_column.sv" "$work/tree/model/"
cp "$here/tarcol_trim_tb.sv" "$work/tree/tests/trim/"
cp "$root/tests/cases/model_params_garbled.txt" "$work/tree/model/params_tt_27C_1v20.txt"
for mode in "" --figures; do
  output=$("$work/tree/tests/trim/run.sh" $mode "$work/build_garbled")
  got=$?
  if [ "$got" -eq 2 ] && [[ $output == *"vvp exited"* ]]; then
    echo "PASS unreadable parameters file is an error ${mode}"
  else
    echo "FAIL unreadable parameters file is an error ${mode}: exit $got, expected 2"
    failed=$((failed + 1))
  fi
done

echo "failures = $failed"
[ "$failed" -eq 0 ]
