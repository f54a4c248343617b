#!/bin/sh
set -e
[ $# -ge 1 ] || { echo "usage: $0 DECK [CORNER [SEED]]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$1 corner=${2:-tt} seed=${3:-}
run=/tmp/ckbuffer/$(basename "$deck" .sp)_$corner${seed:+_$seed}
mkdir -p "$run"
# netlist the cell's own schematic with build/symbols off the library path, where a stale copy can shadow it
printf 'source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nappend XSCHEM_LIBRARY_PATH :%s/cells\n' "$root" > "$run/xschemrc"
(cd "$root/cells/ckbuffer" && xschem -n -s -q -x --rcfile "$run/xschemrc" --tcl 'set undo_type memory' -o "$run" ./ckbuffer.sch >/dev/null 2>&1)
sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$run/ckbuffer.spice"
cp "$root/benches/serializer_load.sp" "$run/"
case $corner in
  tt) vdd=1.8 temp=27 ;;
  ss) vdd=1.71 temp=125 ;;
  ff) vdd=1.89 temp=-40 ;;
esac
lib=$corner${seed:+_mm}
sed "s/\(sky130.lib.spice\) tt\$/\1 $lib/; s/^\.temp .*/.temp $temp/; s/^\.param vdd=.*/.param vdd=$vdd/" "$root/$deck" > "$run/deck.sp"
[ -n "$seed" ] && sed -i "s/^\.temp /.option seed=$seed\n.temp /" "$run/deck.sp"
# the kit's ss bins for finger widths of 1 um stop the run without ngspice's hsa compatibility
printf 'set ngbehavior=hsa\n' > "$run/.spiceinit"
cd "$run" && ngspice -b deck.sp > run.log 2>&1
grep -E "^[a-z_0-9]+ *= " "$run/run.log" || tail -20 "$run/run.log"
