#!/bin/sh
set -e
[ $# -ge 1 ] || { echo "usage: $0 DECK [CORNER [SEED]]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1 corner=${2:-tt} seed=${3:-}
run=/tmp/phases/$(basename "$deck" .sp)_$corner${seed:+_$seed}
mkdir -p "$run"
# netlist the cells' own schematics with build/symbols off the library path, where stale copies can shadow them
printf 'source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nappend XSCHEM_LIBRARY_PATH :%s/cells\n' "$root" > "$run/xschemrc"
for cell in ccro ckbuffer; do
  (cd "$root/cells/$cell" && xschem -n -s -q -x --rcfile "$run/xschemrc" --tcl 'set undo_type memory' -o "$run" ./$cell.sch >/dev/null 2>&1)
done
case $corner in
  tt) vdd=1.8 temp=27 ;;
  ss) vdd=1.71 temp=125 ;;
  ff) vdd=1.89 temp=-40 ;;
esac
{
  echo "* $deck at $corner"
  echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner${seed:+_mm}"
  echo ".option seed=${seed:-1}"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$run/ccro.spice" | grep -v '^\.end$'
  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$run/ckbuffer.spice" | grep -v '^\.end$'
  sed '1d' "$root/$deck" | sed "s#^\.include serializer_load.sp#.include $root/benches/serializer_load.sp#" | grep -v '^\.end$'
  echo ".end"
} > "$run/deck.sp"
cd "$run"
start=$(date +%s)
ngspice -b deck.sp > run.log 2>&1 || true
echo "wall $(( $(date +%s) - start )) s"
grep -E "^[a-z_0-9]+ *= " run.log | head -60
grep -iE "error|failed" run.log | head
