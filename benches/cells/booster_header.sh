#!/usr/bin/env bash
# ==============================================================================
# booster_header.sh  Corner header for the booster loop deck
# ==============================================================================
set -euo pipefail
lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined"
case "${1:-}" in
  typical) fet=tt; rescap=res_typical__cap_typical; temp=27;  vdd=1.80; vring=1.186; code=365 ;;
  slow)    fet=ss; rescap=res_high__cap_high;       temp=125; vdd=1.71; vring=1.273; code=460 ;;
  fast)    fet=ff; rescap=res_low__cap_low;         temp=-40; vdd=1.89; vring=1.132; code=411 ;;
  *) echo "unknown corner '${1:-}'" >&2; exit 1 ;;
esac
case $rescap in
  res_typical*) respar=nom ;;
  res_high*)    respar=high ;;
  *)            respar=low ;;
esac
[ -d "$lib" ] || { echo "no kit at $lib" >&2; exit 1; }
cat <<END
* $1
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$fet.spice
.include $lib/continuous/parameters_res_$respar.spice
.include $lib/continuous/parameters_cap_$respar.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$fet.spice
.include $lib/corners/$fet/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
.param vring=$vring
.param code=$code
END
