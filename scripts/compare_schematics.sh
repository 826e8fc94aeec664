#!/usr/bin/env bash
set -u
rev=${1:?usage: scripts/compare_schematics.sh REV}
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/sch" "$tmp/spice" "$tmp/home/.xschem"

make -C "$root" -s netlists || { echo "make netlists failed"; exit 1; }

# device name, model and every parameter, whatever the nets
devices() {
  sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+ / /g' "$1" | awk '
    /^[Xx]/ { out = $1; for (i = 2; i <= NF; i++) if ($i ~ /^sky130_fd_pr__/) m = i;
              out = out " " $m; for (i = m + 1; i <= NF; i++) out = out " " $i; print out }' | sort
}

fail=0
for sch in "$root"/xschem/*.sch; do
  cell=$(basename "$sch" .sch)
  new=$root/build/xschem/$cell.spice
  old=$tmp/spice/$cell.spice
  if ! git -C "$root" show "$rev:xschem/$cell.sch" > "$tmp/sch/$cell.sch" 2> /dev/null; then
    echo "$cell: not in $rev"; fail=1; continue
  fi

  # xschem runs one after another, as in the Makefile
  HOME=$tmp/home xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' -o "$tmp/spice" -N "$cell.spice" "$tmp/sch/$cell.sch" \
    > "$tmp/$cell.xschem.log" 2>&1
  if ! grep -q "^\.subckt $cell " "$old" 2> /dev/null; then
    echo "$cell: no netlist from $rev"; fail=1; continue
  fi

  # a global net (xschem writes .GLOBAL for vdd.sym and gnd.sym) joins every subcircuit's net of
  # that name, which netgen does not see
  verdict=ok
  if [ "$(grep "^\.subckt" "$old")" != "$(grep "^\.subckt" "$new")" ]; then
    verdict="port order differs"
  elif [ "$(grep "^\." "$old" | sort)" != "$(grep "^\." "$new" | sort)" ]; then
    verdict="dot lines differ"
    diff <(grep "^\." "$old" | sort) <(grep "^\." "$new" | sort) | sed 's/^/    /'
  elif ! diff <(devices "$old") <(devices "$new") > "$tmp/$cell.diff"; then
    verdict="device parameters differ"
    sed 's/^/    /' "$tmp/$cell.diff"
  else
    netgen -batch lvs "$old $cell" "$new $cell" "$setup" "$tmp/$cell.out" > "$tmp/$cell.log" 2>&1
    if ! grep -q "Circuits match uniquely" "$tmp/$cell.out" 2> /dev/null; then
      verdict="connectivity differs"
      grep -iE "mismatch|do not match|no matching" "$tmp/$cell.out" | head -5 | sed 's/^/    /'
    fi
  fi
  echo "$cell: $verdict"
  [ "$verdict" = ok ] || fail=1
done
exit $fail
