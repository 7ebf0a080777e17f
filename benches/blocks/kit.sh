#!/bin/sh
# ---------------------------------------------------------------------------
# kit.sh              SKY130 model sections for a block testbench
# ---------------------------------------------------------------------------
# Block testbenches run outside signoff, so they take the kit's sections
# directly: the one-file .lib call costs 12 s a run.
set -eu
corner=${1:?usage: kit.sh tt|slow_cold|fast_hot [mismatch]}
kit=$PDK_ROOT/sky130A/libs.tech/combined

case $corner in
  tt)        fet=tt; rc=typical; rcp=nom;  temp=27;  vdd=1.8  ;;
  slow_cold) fet=ss; rc=high;    rcp=high; temp=-40; vdd=1.62 ;;
  fast_hot)  fet=ff; rc=low;     rcp=low;  temp=85;  vdd=1.98 ;;
  *) echo "kit.sh: unknown corner $corner" >&2; exit 1 ;;
esac
mm=0
[ "${2:-}" = mismatch ] && mm=1

cat <<DECK
.param MC_MM_SWITCH=$mm
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$rcp.spice
.include $kit/continuous/parameters_cap_$rcp.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.option seed=1
.temp $temp
.param vdd=$vdd
DECK
