#!/bin/sh
set -e
[ $# -ge 1 ] || { echo "usage: $0 DECK [CORNER [BASE]]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(basename "$1" .sp) corner=${2:-tt} base=${3:-$(git -C "$root" merge-base HEAD main)}
run=/tmp/pfd/$deck-$corner
rm -rf "$run" && mkdir -p "$run/old"

# NETLISTS
# The cell as committed on BASE is netlisted beside the working one and renamed, so both run in one deck.
printf 'source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nappend XSCHEM_LIBRARY_PATH :%s/cells\n' "$root" > "$run/xschemrc"
(cd "$root/cells/pfd" && xschem -n -s -q -x --rcfile "$run/xschemrc" --tcl 'set undo_type memory' -o "$run" ./pfd.sch >/dev/null 2>&1)
sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$run/pfd.spice"
git -C "$root" archive "$base" cells/pfd | tar -x -C "$run/old"
printf 'source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nappend XSCHEM_LIBRARY_PATH :%s/old/cells\n' "$run" > "$run/old/xschemrc"
(cd "$run/old/cells/pfd" && xschem -n -s -q -x --rcfile "$run/old/xschemrc" --tcl 'set undo_type memory' -o "$run/old" ./pfd.sch >/dev/null 2>&1)
sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; s/^\.subckt pfd_half /.subckt pfd_half_old /; s/^\.subckt pfd /.subckt pfd_old /; s/ pfd_half$/ pfd_half_old/' \
  "$run/old/pfd.spice" > "$run/pfd_old.spice"
grep -q '^\.subckt pfd_old ' "$run/pfd_old.spice" && grep -q '^\.subckt pfd_half_old ' "$run/pfd_old.spice" \
  || { echo "old netlist from $base not renamed" >&2; exit 1; }

# CORNER
case $corner in
  tt) vdd=1.80 temp=27 ;;
  ss) vdd=1.71 temp=125 ;;
  ff) vdd=1.89 temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' \
  "${PDK_ROOT:-/opt/pdk}" "$corner" "$temp" "$vdd" > "$run/corner.inc"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

cp "$root/benches/dev/$deck.sp" "$run/"
cd "$run"
ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log"; exit 1; }
! grep -qiE "error|failed" "$deck.log" || { grep -iE "error|failed" "$deck.log" | head; exit 1; }
grep -E "^(case|skew|gate|RESULT)" "$deck.log"
grep -q "^RESULT fails 0" "$deck.log"
