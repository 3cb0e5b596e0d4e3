#!/bin/bash
# writes the corner header that signoff hands a command bench, for runs outside signoff
# usage: benches/header.sh CORNER [WSCALE]
set -euo pipefail
corner=${1:?corner}
wscale=${2:-1.0}
case $corner in
  tt_0p70v_25c)   process=TT vdd=0.70  temp=25  scale=1.0 ;;
  ss_0p665v_125c) process=SS vdd=0.665 temp=125 scale=1.2 ;;
  ss_0p665v_m40c) process=SS vdd=0.665 temp=-40 scale=1.2 ;;
  ff_0p735v_m40c) process=FF vdd=0.735 temp=-40 scale=0.8 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT is not set}"
cat <<HDR
* $corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_$process.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
.param wscale=$wscale
HDR
