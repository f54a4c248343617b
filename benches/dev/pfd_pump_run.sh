#!/bin/sh
# Usage: benches/dev/pfd_pump_run.sh CORNER [VLOC [VCTRL]], after make netlists
#   CORNER: tt, ss or ff; VLOC: the tap cells' rail, the pfdcp bench's rail at the corner by default;
#   VCTRL: the level the filter is held at, 1.18 V by default
set -e
corner=${1:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
run=${RUN:-/tmp/pfd_pump}/$corner

case $corner in
  tt) lib=tt; vdd=1.80; temp=27; vloc=1.29 ;;
  ss) lib=ss; vdd=1.71; temp=125; vloc=1.33 ;;
  ff) lib=ff; vdd=1.89; temp=-40; vloc=1.24 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
vloc=${2:-$vloc}
vctrl=${3:-1.18}

mkdir -p "$run"
for cell in ccro pfd chargepump bias loopfilter bbsampler; do
  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' "$root/build/netlists/$cell.spice" | grep -v '^\.end$' > "$run/$cell.spice"
done
{
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $lib"
  echo ".temp $temp"
  echo ".param vdd=$vdd vloc=$vloc vctrl=$vctrl"
} > "$run/corner.inc"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

cp "$root/benches/dev/pfd_pump_tb.sp" "$run/"
cd "$run"
ngspice -b pfd_pump_tb.sp > pfd_pump_tb.log 2>&1 || { tail -20 pfd_pump_tb.log; exit 1; }
grep -E "^RESULT" pfd_pump_tb.log
