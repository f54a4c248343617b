#!/bin/sh
# Usage: benches/dev/chargepump_run.sh DECK CORNER
#   DECK: chargepump_tb, chargepump_mm, bias_tb, loopfilter_tb or vmon_tb
#   CORNER: tt, ss, ff, or mmN for tt_mm with seed N
set -e
deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
run=/tmp/${deck%%_*}/$deck-$corner

mkdir -p "$run"
# Netlist from the absolute path: copies of the cells under build/symbols would shadow a relative name.
for cell in chargepump bias loopfilter vmon; do
  (cd "$root/cells/$cell" && xschem -n -s -q -x --rcfile "$root/xschemrc" --tcl 'set undo_type memory' \
    -o "$run/xschem" "$root/cells/$cell/$cell.sch")
  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$run/xschem/$cell.spice" > "$run/$cell.spice"
done

seed=
# PFD pulse width (ps) at zero skew
case $corner in
  tt) lib=tt; vdd=1.80; temp=27; width=281 ;;
  ss) lib=ss; vdd=1.71; temp=125; width=354 ;;
  ff) lib=ff; vdd=1.89; temp=-40; width=234 ;;
  mm*) lib=tt_mm; vdd=1.80; temp=27; width=281; seed=${corner#mm} ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
{
  echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $lib"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param wpfd=$width"
  [ -n "$seed" ] && echo ".option seed=$seed"
} > "$run/corner.inc"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

cp "$root/benches/dev/$deck.sp" "$run/"
cd "$run"
/usr/bin/time -f "cpu %U s user, %e s wall" ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log"; exit 1; }
grep -E "^(RESULT|CHECK)|cpu " "$deck.log" || true
