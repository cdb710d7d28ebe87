#!/usr/bin/env bash
# Bitline level under an NMOS precharge (gate and drain at VDD) left on through a 1 us idle.
# Usage: PDK_ROOT=/opt/pdk bash doc/studies/precharge_idle.sh   (prints one line a corner)
set -euo pipefail
run=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cd "$run"
printf '%-8s %6s %8s %8s %8s %8s\n' corner temp 1ns 10ns 100ns 1us
for corner in tt ss ff; do
  for temp in 27 125; do
    cat > idle.cir <<DECK
NMOS precharge idle drift
.lib cornerMOSlv.lib mos_$corner
vdd vdd 0 1.2
xpre vdd vdd bl 0 sg13_lv_nmos w=1u l=0.13u
cbl bl 0 100f
.ic v(bl)=0.6
.temp $temp
.control
tran 10p 1u 0 1n uic
meas tran at1n find v(bl) at=1n
meas tran at10n find v(bl) at=10n
meas tran at100n find v(bl) at=100n
meas tran at1u find v(bl) at=999n
.endc
.end
DECK
    out=$(PDK=ihp-sg13g2 ngspice -b idle.cir 2>&1)
    values=()
    for name in at1n at10n at100n at1u; do
      value=$(printf '%s\n' "$out" | awk -v n="$name" '$1 == n && $2 == "=" {print $3}')
      [ -n "$value" ] || { echo "no $name at $corner $temp" >&2; exit 1; }
      values+=("$(printf '%.3f' "$value")")
    done
    printf '%-8s %6s %8s %8s %8s %8s\n' "$corner" "$temp" "${values[@]}"
  done
done
