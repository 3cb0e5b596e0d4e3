#!/bin/bash
# the whole transistor lane on the codes in the environment: boost, data_code, edge_code, trims
# (four levels, d0 d1 e0 e1), cos_code, pad_start, start_ic (a file of .ic lines), settle,
# window_stop (where the run ends), segment_start, logic_delay and pattern (the far end's, for the
# title); runs in the current folder and writes lane_din.txt, lane_ctle.txt, lane_clocks.txt,
# lane_loop.txt and lane_supply.txt
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
: "${root:?}" "${bin:?}" "${seed:?}" "${boost:?}" "${data_code:?}" "${edge_code:?}" "${trims:?}" "${cos_code:?}"
: "${pad_start:?}" "${start_ic:?}" "${settle:?}" "${window_stop:?}" "${segment_start:?}" "${logic_delay:?}"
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

# The logic's stand-in for the last segment. It arms in a c2p low phase after segment_start, starts a
# ramp of one volt a c2 cycle at the next c2p rise, and moves the edge code one step down
# logic_delay after that rise and one more a cycle later, as the slew stage does. The steps sit
# behind the static code sources, so the code pins' current counts the steps too.
half_vdd=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
first_step=$(awk -v d="$logic_delay" 'BEGIN { if (d <= 0 || d >= 250e-12) exit 1; printf "%.6f", d / 500e-12 }') \
    || { echo "lane: logic_delay must lie between 0 and a c2 half cycle" >&2; exit 1; }
edge_code_drive() {
    local codes=("$(gray "$edge_code")" "$(gray $(( (edge_code + 15) % 16 )))" "$(gray $(( (edge_code + 14) % 16 )))")
    local i k change terms
    echo "Cvotes_arm votes_arm 0 1p"
    echo "Bvotes_arm 0 votes_arm i = u(time - $segment_start) * u($half_vdd - v(c2p)) * 0.5 * (1 - v(votes_arm))"
    echo "Cvotes_go votes_go 0 1p"
    echo "Bvotes_go 0 votes_go i = u(v(votes_arm) - 0.5) * u(v(c2p) - $half_vdd) * 0.5 * (1 - v(votes_go))"
    echo "Cvotes_ramp votes_ramp 0 1p"
    echo "Bvotes_ramp 0 votes_ramp i = u(v(votes_go) - 0.5) * 2e-3"
    for ((i = 0; i < 4; i++)); do
        terms=0
        for k in 1 2; do
            change=$(( ((codes[k] >> i) & 1) - ((codes[k - 1] >> i) & 1) ))
            if [ "$change" -ne 0 ]; then
                terms="$terms + $change * $SIGNOFF_VDD * 0.5 * (1 + tanh((v(votes_ramp) - $(( k - 1 )) - $first_step) / 0.01))"
            fi
        done
        echo "Vse$i se${i}_drive se${i}_step $(level "${codes[0]}" "$i")"
        echo "Bse$i se${i}_step 0 v = $terms"
        echo "Rse$i se${i}_drive se$i 100"
    done
}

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
    edge_code_drive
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
.tran 5p $window_stop uic
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
meas tran supply_current avg i(vdd) from=$settle to=$window_stop
meas tran pad_p avg v(padp) from=$settle to=$window_stop
meas tran pad_n avg v(padn) from=$settle to=$window_stop
let phase_charging = ($phase_charge_terms)/(2*$phase_ohms)
meas tran phase_current avg phase_charging from=$settle to=$window_stop
let code_drive = -(${code_drive_terms:-0*time})
meas tran code_current avg code_drive from=$settle to=$window_stop
print supply_current pad_p pad_n phase_current code_current
wrdata lane_din.txt v(c2p) $(printf 'v(din%d) ' $(seq 0 15))
wrdata lane_ctle.txt v(xlane.ctlep) v(xlane.ctlen)
let clk_ep = v(xlane.clk_ep)
let clk_en = v(xlane.clk_en)
wrdata lane_clocks.txt v(clk_dp) v(clk_dn) clk_ep clk_en
let d0 = v(xlane.d0)
$(for k in 0 1 2 3; do echo "let lo$k = v(xlane.xmux_edge.lo$k)"; echo "let hi$k = v(xlane.xmux_edge.hi$k)"; done)
wrdata lane_loop.txt v(c2p) v(clk_dp) d0 v(din0) v(din1) v(din2) v(din3) v(se0) v(se1) v(se2) v(se3) clk_ep clk_en lo0 lo1 lo2 lo3 hi0 hi1 hi2 hi3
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
run_spice lane.sp "$window_stop"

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
