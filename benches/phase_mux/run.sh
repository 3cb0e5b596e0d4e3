#!/bin/bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
scan=$root/build/bin/clock_scan
[ -x "$scan" ] || { echo "phase_mux: $scan is missing, run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"

# select schedule in ps
# The first step comes after the synchronisers have settled from power-up, and the dwell of 523 ps
# walks the step instant through the phases in 23 ps increments.
first=611
dwell=523
settle=500
stop=17450
codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0"

# gray code of every segment as pwl points, 20 ps edges
select_pwl() {
    awk -v bit="$1" -v first="$first" -v dwell="$dwell" -v stop="$stop" -v codes="$codes" '
    function gray(c, b) { return (int(c / 2 ^ b) % 2) != (int(c / 2 ^ (b + 1)) % 2) }
    BEGIN {
        n = split(codes, code, " ")
        level = gray(code[1], bit)
        printf "pwl(0 %s", level ? "{vdd}" : "0"
        for (i = 2; i <= n; i++) {
            next_level = gray(code[i], bit)
            if (next_level != level) {
                t = first + (i - 2) * dwell
                printf " %dp %s %dp %s", t - 10, level ? "{vdd}" : "0", t + 10, next_level ? "{vdd}" : "0"
                level = next_level
            }
        }
        printf " %dp %s)\n", stop, level ? "{vdd}" : "0"
    }'
}

# deck
cat > phase_mux.sp <<DECK
* phase_mux16 stepping through every code and both wraps, loaded as the data mux of the lane
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/phases.sp

* A large shunt on every node lets the operating point solve the dynamic flop nodes.
.option rshunt=1e10

Vdd vdd 0 {vdd}
xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 phase_source16 start=100p

* phase wires to both muxes
$(for k in $(seq 0 15); do echo "Cw_ph$k ph$k 0 {12f*wscale*cscale}"; done)

* select from the logic
$(for b in 0 1 2 3; do echo "Vs$b sd$b 0 $(select_pwl $b)"; echo "Rs$b sd$b s$b 200"; done)

xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 s0 s1 s2 s3 clkp clkn vdd 0 phase_mux16

* two slicers, four retimers and clkdiv4 as 6 fF of pins, and 6 fF of wire
Cpin_clkp clkp 0 6f
Cpin_clkn clkn 0 6f
Cw_clkp clkp 0 {6f*wscale*cscale}
Cw_clkn clkn 0 {6f*wscale*cscale}

.tran 5p ${stop}p
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply avg i(vdd) from=${first}p to=${stop}p
wrdata phase_mux.txt v(clkp) v(clkn) v(s0) v(s1) v(s2) v(s3)
rusage all
.endc
.end
DECK

# simulation
status=0
ngspice -b phase_mux.sp > phase_mux.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    echo "phase_mux: ngspice failed with status $status, see $SIGNOFF_DIR/phase_mux.log" >&2
    exit 1
fi

# ngspice can stop early and still exit with 0
if ! awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= (stop - 1) * 1e-12) }' phase_mux.txt; then
    echo "phase_mux: the run stopped short of ${stop} ps, see $SIGNOFF_DIR/phase_mux.log" >&2
    exit 1
fi

supply=$(awk '$1 == "supply" && $2 == "=" { print $3 }' phase_mux.log)
if [ -z "$supply" ]; then
    echo "phase_mux: no supply measurement in $SIGNOFF_DIR/phase_mux.log" >&2
    exit 1
fi

vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param[[:space:]]*vdd[[:space:]]*=[[:space:]]*\([0-9.eE+-]*\).*/\1/p' "$SIGNOFF_HEADER" | head -n 1)}
[ -n "$vdd" ] || { echo "phase_mux: no vdd in $SIGNOFF_HEADER" >&2; exit 1; }
"$scan" phase_mux.txt --threshold "$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')" \
    --period-ps 125 --settle-ps "$settle" --start-ps "$first"
awk -v supply="$supply" 'BEGIN { printf "supply_ma = %.4f\n", -supply * 1e3 }'
awk -F "= " '/^Total analysis time/ { printf "ngspice_cpu_s = %.0f\n", $2 }' phase_mux.log
