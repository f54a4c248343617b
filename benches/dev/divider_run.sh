#!/bin/sh
set -e
deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
cell=${deck%_tb}
run=/tmp/divider/$deck-$corner

make -C "$root" -s "build/netlists/$cell.spice"
mkdir -p "$run"
sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$root/build/netlists/$cell.spice" > "$run/$cell.spice"

case $corner in
  tt|tt_mm) vdd=1.80; temp=27 ;;
  ss) vdd=1.71; temp=125 ;;
  ff) vdd=1.89; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
cat > "$run/corner.inc" <<END
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner
.temp $temp
.param vdd=$vdd
.option seed=1
END
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

cp "$root/benches/dev/$deck.sp" "$run/"
cd "$run"
/usr/bin/time -f "cpu %U s user, %e s wall" ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log"; exit 1; }
grep -E "^(RESULT|CHECK)|cpu " "$deck.log" || true
