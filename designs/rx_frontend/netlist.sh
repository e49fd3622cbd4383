#!/bin/sh
# xschem netlist of one schematic

set -eu

if [ $# -ne 3 ]; then
  echo "usage: $0 cell|bench SCHEMATIC OUTPUT" >&2
  exit 2
fi
kind=$1
schematic=$2
output=$3
here=$(dirname "$0")

# write a cell as its own .subckt and a testbench as a plain deck
case $kind in
  cell) tcl='set undo_type memory; set top_is_subckt 1' ;;
  bench) tcl='set undo_type memory' ;;
  *) echo "netlist.sh: unknown kind '$kind'" >&2; exit 2 ;;
esac

fail() {
  echo "netlist.sh: $output: $1" >&2
  exit 1
}

# drop any earlier netlist so that a failed run cannot leave a stale one
mkdir -p "$(dirname "$output")"
rm -f "$output"

echo "netlisting $schematic"
status=0
xschem -n -s -q -x --rcfile "$here/xschemrc" --tcl "$tcl" \
  -o "$(dirname "$output")" -N "$(basename "$output")" "$schematic" || status=$?

# xschem exits non-zero on missing symbols and unconnected pins
[ "$status" -eq 0 ] || fail "xschem exited with status $status"
[ -s "$output" ] || fail "no netlist written"
if grep -q 'IS MISSING' "$output"; then
  fail "missing symbol or schematic"
fi

# check that every subcircuit is closed and the file ends as expected
subckts=$(grep -ci '^\.subckt ' "$output" || true)
ends=$(grep -ci '^\.ends' "$output" || true)
[ "$subckts" -eq "$ends" ] || fail "$subckts .subckt lines but $ends .ends"
last=$(grep -v '^[[:space:]]*$' "$output" | tail -n 1)
case $kind in
  cell)
    top=$(basename "$schematic" .sch)
    grep -qi "^\.subckt $top " "$output" || fail "no .subckt $top"
    [ "$last" = ".ends" ] || fail "does not end with .ends"
    ;;
  bench)
    [ "$last" = ".end" ] || fail "does not end with .end"
    ;;
esac

echo "wrote $output ($subckts subcircuits)"
