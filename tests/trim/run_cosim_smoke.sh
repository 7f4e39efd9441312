#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_cosim_smoke.sh : trim search co-simulated in ngspice
# ----------------------------------------------------------------------------

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# The deck's target (11.4 codes) lies between codes 11 and 12.
expected_code=11

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

for tool in iverilog ngspice awk; do
  command -v "$tool" > /dev/null || { echo "error: $tool not found"; exit 2; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT not set"; exit 2; }
codemodels=$(cd "$(dirname "$(command -v ngspice)")/../lib/ngspice" 2> /dev/null && pwd)
for file in ivlng.so ivlng.vpi; do
  [ -r "$codemodels/$file" ] || { echo "error: $file not found beside ngspice's code models"; exit 2; }
done

# work folder given, or a temporary one
# ngspice lowercases the .model line, so the path of the compiled controller
# must hold no capital letter (mktemp's names do).
if [ -n "${1:-}" ]; then
  work=$(mkdir -p "$1" && cd "$1" && pwd) || exit 2
else
  work=/tmp/tarcol_trim_smoke.$$
  mkdir "$work" || exit 2
  trap 'rm -rf "$work"' EXIT
fi
case "$work" in
  *[A-Z]*) echo "error: $work holds capital letters, which ngspice would lowercase"; exit 2 ;;
esac

# ----------------------------------------------------------------------------
# Build and simulate
# ----------------------------------------------------------------------------

iverilog -g2012 -o "$work/tarcol_trim.vvp" -s tarcol_trim "$root/rtl/tarcol_trim.sv" \
  || { echo "error: iverilog failed"; exit 2; }
sed "s|@VVP@|$work/tarcol_trim.vvp|" "$root/bench/trim_cosim.spice" > "$work/trim_cosim.spice"
cp "$here/cosim_smoke.sp" "$work/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

export PDK=ihp-sg13g2
TIMEFORMAT='%U %S'
{ time (cd "$work" && ngspice -b cosim_smoke.sp > smoke.log 2>&1); } 2> "$work/time.txt"
status=$?
if [ $status -ne 0 ]; then
  tail -20 "$work/smoke.log"
  echo "error: ngspice exited with $status"
  exit 2
fi

# A controller that failed to load leaves only warnings, and ngspice goes on.
if grep -q -E "Unable to open input file|mismatched XSPICE/co-simulator" "$work/smoke.log"; then
  grep -E "Unable to open input file|mismatched XSPICE/co-simulator" "$work/smoke.log"
  echo "error: the controller did not load into d_cosim"
  exit 2
fi

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

awk -v expected="$expected_code" -v times="$(cat "$work/time.txt")" '
  /^(code|half|ok|busy_end|search_ns) = / { value[$1] = $3; seen[$1]++ }
  END {
    split(times, t, " ")
    for (name in seen) if (seen[name] != 1) { print "error: " name " printed " seen[name] " times"; exit 2 }
    n = split("code half ok busy_end search_ns", names, " ")
    for (i = 1; i <= n; i++) {
      if (!(names[i] in value) || value[names[i]] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
        print "error: " names[i] " missing or not numeric"; exit 2
      }
      print names[i] " = " value[names[i]]
    }
    printf "cpu_seconds = %.1f\n", t[1] + t[2]
    if (value["code"] != expected || value["half"] != 1 || value["ok"] != 1 || value["busy_end"] != 0) {
      printf "result: fail (code %s, expected %s)\n", value["code"], expected
      exit 1
    }
    print "result: pass"
  }' "$work/smoke.log"
