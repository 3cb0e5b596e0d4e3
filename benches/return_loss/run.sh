#!/bin/bash
# return loss at the pads for every boost code
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
tool=$root/build/bin/return_loss
[ -x "$tool" ] || { echo "return_loss: $tool is missing; run make first" >&2; exit 2; }
cd "$SIGNOFF_DIR"

codes=(0 1 2 3 4 5 6 7)
rm -f return_loss.sp return_loss.log zdiff_code*.txt

level() { if (( ($1 >> $2) & 1 )); then echo "{vdd}"; else echo 0; fi; }

# one front end per code, so a single operating point and AC sweep serve all eight
{
    echo "return loss at the pads"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $root/benches/ctle/slicer_load.sp"
    echo "Vdd vdd 0 {vdd}"
    for k in "${codes[@]}"; do
        echo
        echo "* boost code $k"
        for bit in 0 1 2; do
            echo "Vb${bit}_$k b${bit}_source_$k 0 $(level "$k" "$bit")"
            echo "Rb${bit}_$k b${bit}_source_$k b${bit}_$k 100"
        done
        echo "Vportp_$k sourcep_$k 0 dc 0 ac 0.5"
        echo "Vportn_$k sourcen_$k 0 dc 0 ac -0.5"
        echo "Rportp_$k sourcep_$k portp_$k 50"
        echo "Rportn_$k sourcen_$k portn_$k 50"
        echo "Ccouplep_$k portp_$k padp_$k 100n"
        echo "Ccouplen_$k portn_$k padn_$k 100n"
        echo "xfront_$k padp_$k padn_$k outp_$k outn_$k b0_$k b1_$k b2_$k vdd 0 rx_frontend"
        echo "xslicers_$k outp_$k outn_$k 0 ctle_slicer_load"
    done
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "ac lin 159 100meg 8g"
    # the current of a voltage source flows into its positive node, so the port drives -i
    for k in "${codes[@]}"; do
        echo "let zdiff = (v(padp_$k) - v(padn_$k)) / ((i(vportn_$k) - i(vportp_$k)) / 2)"
        echo "wrdata zdiff_code$k.txt zdiff"
    done
    echo ".endc"
    echo ".end"
} > return_loss.sp

if ! ngspice -b return_loss.sp > return_loss.log 2>&1; then
    echo "return_loss: ngspice failed on return_loss.sp, see $SIGNOFF_DIR/return_loss.log" >&2
    exit 1
fi
if grep -qE '^Error|aborted' return_loss.log; then
    echo "return_loss: ngspice reported an error, see $SIGNOFF_DIR/return_loss.log" >&2
    exit 1
fi

files=()
for k in "${codes[@]}"; do files+=("zdiff_code$k.txt"); done
"$tool" "${files[@]}"
