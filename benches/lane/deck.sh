#!/bin/bash
# the whole transistor lane on the codes in the environment: boost, data_code, edge_code, trims
# (four levels, d0 d1 e0 e1), cos_code, pad_start, start_ic (a file of .ic lines), settle and stop;
# runs in the current folder and writes lane_din.txt, lane_ctle.txt, lane_clocks.txt and
# lane_supply.txt
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
: "${root:?}" "${bin:?}" "${seed:?}" "${boost:?}" "${data_code:?}" "${edge_code:?}" "${trims:?}" "${cos_code:?}"
: "${pad_start:?}" "${start_ic:?}" "${settle:?}" "${stop:?}"
source "$root/benches/lane/lib.sh"

# Charge that the bench phase sources push into the lane's phase inputs. A smooth source behind a
# resistor takes most of that charge back on the falling edge, so the energy of the phase inputs is
# given as vdd times the charging current, which a phase driver on the lane's supply would draw.
phase_ohms=100
phase_charge_terms=$(for k in $(seq 0 15); do
    printf '(v(xphases.src%d)-v(ph%d))+abs(v(xphases.src%d)-v(ph%d))\n' "$k" "$k" "$k" "$k"; done | paste -sd+)

# Current that the code pins draw from the sources at 1, such as a trim ladder fed straight from
# the logic's outputs. The logic's drivers take it from the supply, so it counts in the lane's
# energy; a source at 0 only returns current to ground.
read -r -a levels <<< "$trims"
[ "${#levels[@]}" -eq 4 ] || { echo "lane: trims must hold four levels, d0 d1 e0 e1" >&2; exit 1; }
code_drive_sources=$(
    high_sources sd "$(gray "$data_code")" 4
    high_sources se "$(gray "$edge_code")" 4
    high_sources b "$boost" 3
    high_sources cos "$cos_code" 7
    index=0
    for slicer in d0 d1 e0 e1; do high_sources "t${slicer}_" "${levels[$index]}" 7; index=$(( index + 1 )); done
)
code_drive_terms=$(for source in $code_drive_sources; do printf 'i(%s)\n' "$source"; done | paste -sd+)

# LANE_PATTERN=prbs15 replaces the PRBS-7 far end by PRBS-15 over the same idle stretch and bits,
# for the model's comparison outside the sign-off run
pattern=${LANE_PATTERN:-prbs7}
if [ "$pattern" != prbs7 ]; then
    read -r idle bits < <(sed -n 's/^\* prbs-7 seed 0x7f, \([0-9]*\) UI of prbs idle, \([0-9]*\) bits from UI .*/\1 \2/p' \
        "$SIGNOFF_DIR/far_end.inc") || true
    [ -n "${bits:-}" ] || { echo "lane: no PRBS-7 idle and bit count in far_end.inc" >&2; exit 1; }
    "$bin/prbs_pwl" --pattern "$pattern" --idle "$idle" --bits "$bits" --output "$SIGNOFF_DIR/far_end.inc"
fi
smooth_far_end "$SIGNOFF_DIR/far_end.inc" > far_end_smooth.inc

# whole lane, started from the pad level and the front end's nodes at their operating point,
# because the dividers and dynamic flops give the lane no operating point of its own and the
# board's coupling capacitors would otherwise take microseconds to charge
{
    echo "lane $pattern"
    common
    echo ".include $root/benches/phases.sp"
    echo ".include $root/circuits/rx_lane.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "xfar farp farn far_end"
    echo "xchannel farp farn padp padn board_channel"
    echo "xphases $(printf 'ph%d ' $(seq 0 15))phase_source16 ohms=$phase_ohms"
    code_sources sd "$(gray "$data_code")" 4
    code_sources se "$(gray "$edge_code")" 4
    code_sources b "$boost" 3
    code_sources cos "$cos_code" 7
    index=0
    for slicer in d0 d1 e0 e1; do code_sources "t${slicer}_" "${levels[$index]}" 7; index=$(( index + 1 )); done
    printf 'xlane padp padn %s %s %s b0 b1 b2 %s %s %s c2p c2n clk_dp clk_dn vdd 0 rx_lane\n' \
        "$(printf 'ph%d ' $(seq 0 15))" "sd0 sd1 sd2 sd3" "se0 se1 se2 se3" "$(printf 'cos%d ' $(seq 0 6))" \
        "$(for s in d0 d1 e0 e1; do for i in 0 1 2 3 4 5 6; do printf 't%s_%d ' "$s" "$i"; done; done)" \
        "$(printf 'din%d ' $(seq 0 15))"
    cat <<EOF
.ic v(padp)=$pad_start v(padn)=$pad_start
.include $start_ic
.tran 5p $stop uic
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
meas tran supply_current avg i(vdd) from=$settle to=$stop
meas tran pad_p avg v(padp) from=$settle to=$stop
meas tran pad_n avg v(padn) from=$settle to=$stop
let phase_charging = ($phase_charge_terms)/(2*$phase_ohms)
meas tran phase_current avg phase_charging from=$settle to=$stop
let code_drive = -(${code_drive_terms:-0*time})
meas tran code_current avg code_drive from=$settle to=$stop
print supply_current pad_p pad_n phase_current code_current
wrdata lane_din.txt v(c2p) $(printf 'v(din%d) ' $(seq 0 15))
wrdata lane_ctle.txt v(xlane.ctlep) v(xlane.ctlen)
let clk_ep = v(xlane.clk_ep)
let clk_en = v(xlane.clk_en)
wrdata lane_clocks.txt v(clk_dp) v(clk_dn) clk_ep clk_en
$(reached_time)
.endc
.end
EOF
} > lane.sp

# the lane's mismatch seed on every device, keyed on its path below the lane level, so the
# characterisation decks give each block the same offsets
"$bin/mismatch" --seed "$seed" --sigma-mv 10 --strip xlane. lane.sp > lane.alters \
    || { echo "lane: mismatch could not read lane.sp" >&2; exit 1; }
sed -i -e '/^\* alters$/r lane.alters' -e '/^\* alters$/d' lane.sp
grep -q '^alter @n\.xlane\.' lane.sp || { echo "lane: no mismatch in lane.sp" >&2; exit 1; }
run_spice lane.sp "$stop"

# supply and phase-source figures over the compared window; the phase sources are outside the
# receiver's energy and are shown apart
supply_current=$(figure supply_current lane.log)
code_current=$(figure code_current lane.log)
phase_current=$(figure phase_current lane.log)
pad_p=$(figure pad_p lane.log)
pad_n=$(figure pad_n lane.log)
awk -v i="$supply_current" -v c="$code_current" -v p="$phase_current" -v v="$SIGNOFF_VDD" -v ui=62.5e-12 -v a="$pad_p" -v b="$pad_n" 'BEGIN {
    printf "supply_current_a = %.6e\n", -i
    printf "code_current_a = %.6e\n", c
    printf "code_energy_pj_per_bit = %.4f\n", c * v * ui * 1e12
    printf "energy_pj_per_bit = %.4f\n", (c - i) * v * ui * 1e12
    printf "phase_current_a = %.6e\n", p
    printf "phase_energy_pj_per_bit = %.4f\n", p * v * ui * 1e12
    printf "pad_cm_v = %.4f\n", (a + b) / 2
}' > lane_supply.txt
