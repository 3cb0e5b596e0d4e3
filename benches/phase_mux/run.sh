#!/bin/bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"

# the mismatch run of both muxes as the lane places them, outside the sign-off run
[ -z "${PHASE_MUX_SEEDS:-}" ] || exec bash "$here/seeds.sh"

scan=$root/build/bin/clock_scan
[ -x "$scan" ] || { echo "phase_mux: $scan is missing, run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"

# The mux is loaded as the data mux of the lane unless PHASE_MUX_LOAD is edge, where its clock
# buffer drives nothing, as on the lane's edge clocks.
load=${PHASE_MUX_LOAD:-data}
case $load in data | edge) ;; *) echo "phase_mux: PHASE_MUX_LOAD must be data or edge" >&2; exit 1 ;; esac

# select schedule in ps
# The first step comes after the synchronisers have settled from power-up. A dwell of 458 ps walks
# the step instant through the phases in 83 ps increments, which visit every position of the
# period before repeating. The last merged clkn pulse of a step can rise 395 ps after the select
# changes, at ss_0p665v_125c with doubled wires, hence the settling time. The output cannot move
# sooner than reach after a select change, because the new line's enable gates the next rising
# edge of its phase and that edge still crosses the tree.
first=611
dwell=458
settle=430
reach=100
codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0"
count=$(echo $codes | wc -w)
stop=$(( first + (count - 1) * dwell + reach ))

# gray code of every segment as a sum of tanh edges of 20 ps (10 to 90 %), which set no breakpoint
select_source() {
    awk -v bit="$1" -v first="$first" -v dwell="$dwell" -v codes="$codes" '
    function gray(c, b) { return (int(c / 2 ^ b) % 2) != (int(c / 2 ^ (b + 1)) % 2) }
    BEGIN {
        n = split(codes, code, " ")
        level = gray(code[1], bit)
        printf "v = {vdd}*(%d", level
        for (i = 2; i <= n; i++) {
            next_level = gray(code[i], bit)
            if (next_level != level) {
                printf "\n+ %s 0.5*(1 + tanh((time - %dp)/9.1p))", next_level ? "+" : "-", first + (i - 2) * dwell
                level = next_level
            }
        }
        printf ")\n"
    }'
}

# trim level 64 on one slicer's pins, each behind 100 ohm
trim_level_64() {
    local i
    for i in 0 1 2 3 4 5 6; do
        echo "Vt$1$i t$1${i}_drive 0 $([ "$i" -eq 6 ] && echo '{vdd}' || echo 0)"
        echo "Rt$1$i t$1${i}_drive t$1$i 100"
    done
}

# what the lane hangs behind the data mux's clock buffer
retimers_and_divider() {
    cat <<EOF
Cw_clk_rp clk_rp 0 {8f*wscale*cscale}
Cw_clk_rn clk_rn 0 {8f*wscale*cscale}
xretime_d0 d0 clk_rn d0_r vdd 0 retime_ff
xretime_d1 d1_b clk_rn d1_r vdd 0 retime_latch
xretime_e0a d1 clk_rp e0_ab vdd 0 retime_ff
xretime_e0b e0_ab clk_rn e0_r vdd 0 retime_latch
xretime_e1 d1 clk_rn e1_r vdd 0 retime_ff
Cw_d0_r d0_r 0 {4f*wscale*cscale}
Cw_d1_r d1_r 0 {4f*wscale*cscale}
Cw_e0_ab e0_ab 0 {4f*wscale*cscale}
Cw_e0_r e0_r 0 {4f*wscale*cscale}
Cw_e1_r e1_r 0 {4f*wscale*cscale}
xdiv clk_rp clk_rn c4p c4n c2p c2n vdd 0 clkdiv4
Cw_c4p c4p 0 {8f*wscale*cscale}
Cw_c4n c4n 0 {8f*wscale*cscale}
Cw_c2p c2p 0 {28f*wscale*cscale}
Cw_c2n c2n 0 {8f*wscale*cscale}
EOF
}

# deck
cat > phase_mux.sp <<DECK
* phase_mux16 stepping through every code and both wraps, loaded as the $load mux of the lane
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/phases.sp

* A large shunt on every node holds the dynamic flop nodes; the run starts from zero because the
* divider and the retimers have no operating point.
.option rshunt=1e10 method=trap klu

Vdd vdd 0 {vdd}
Vmux vdd_mux 0 {vdd}
xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 phase_source16 start=100p

* phase wires to both muxes
$(for k in $(seq 0 15); do echo "Cw_ph$k ph$k 0 {12f*wscale*cscale}"; done)

* select from the logic
$(for b in 0 1 2 3; do echo "Bs$b sd$b 0 $(select_source $b)"; echo "Rs$b sd$b s$b 200"; done)

xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 s0 s1 s2 s3 clkp clkn vdd_mux 0 phase_mux16
Cw_clkp clkp 0 {6f*wscale*cscale}
Cw_clkn clkn 0 {6f*wscale*cscale}

* one slicer on each output, fed a steady 10 mV at the CTLE's output common mode, trim at level 64
Vlinep linep 0 {0.75*vdd+5m}
Vlinen linen 0 {0.75*vdd-5m}
Rlinep linep inp 200
Rlinen linen inn 200
$(trim_level_64 p; trim_level_64 n)
xslicer_p inp inn clkp d0 d0_b tp0 tp1 tp2 tp3 tp4 tp5 tp6 vdd 0 slicer
xslicer_n inp inn clkn d1 d1_b tn0 tn1 tn2 tn3 tn4 tn5 tn6 vdd 0 slicer
Cw_d0 d0 0 {4f*wscale*cscale}
Cw_d0_b d0_b 0 {4f*wscale*cscale}
Cw_d1 d1 0 {4f*wscale*cscale}
Cw_d1_b d1_b 0 {4f*wscale*cscale}

* the clock buffer of the retimers and the divider
xclkbuf clkp clkn clk_rp clk_rn vdd 0 clock_buffer
$([ "$load" = data ] && retimers_and_divider)

.tran 3.90625p ${stop}p uic
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply avg i(vmux) from=${first}p to=${stop}p
wrdata phase_mux.txt v(clkp) v(clkn) v(s0) v(s1) v(s2) v(s3)
rusage all
.endc
.end
DECK

# Simulation. The step limit is half the phase spacing and no source sets a breakpoint, so the
# time points fall at the same place in the period of every phase and the integration error is the
# same for every code, and drops out of the step between codes. The trapezoidal rule can give up
# with "timestep too small"; such a run is repeated at a third and a quarter of the phase spacing,
# which keep the grid, and any other failure stops the bench.
reruns=0
for limit in 3.90625p 2.60416667p 1.953125p; do
    sed -i "s/^\.tran [0-9.]*p /.tran $limit /" phase_mux.sp
    status=0
    ngspice -b phase_mux.sp > phase_mux.log 2>&1 || status=$?
    # ngspice can stop early and still exit with 0
    if [ "$status" -eq 0 ] && awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= (stop - 1) * 1e-12) }' phase_mux.txt; then
        break
    fi
    if ! grep -q "Timestep too small" phase_mux.log || [ "$limit" = 1.953125p ]; then
        echo "phase_mux: ngspice failed (status $status) or stopped short of ${stop} ps, see $SIGNOFF_DIR/phase_mux.log" >&2
        exit 1
    fi
    cp phase_mux.log "phase_mux_$limit.log"
    reruns=$((reruns + 1))
done

supply=$(awk '$1 == "supply" && $2 == "=" { print $3 }' phase_mux.log)
if [ -z "$supply" ]; then
    echo "phase_mux: no supply measurement in $SIGNOFF_DIR/phase_mux.log" >&2
    exit 1
fi

"$scan" phase_mux.txt --threshold "$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')" \
    --period-ps 125 --settle-ps "$settle" --start-ps "$first" --reach-ps "$reach"
awk -v supply="$supply" 'BEGIN { printf "supply_ma = %.4f\n", -supply * 1e3 }'
awk -F "= " '/^Total analysis time/ { total += $2; found = 1 } END { if (!found) exit 1; printf "ngspice_cpu_s = %.0f\n", total }' phase_mux*.log ||
    { echo "phase_mux: no analysis time in $SIGNOFF_DIR/phase_mux.log" >&2; exit 1; }
echo "spice_reruns = $reruns"
