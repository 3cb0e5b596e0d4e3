#!/bin/bash
# return loss at the pads for every boost code
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
tool=$root/build/bin/return_loss
[ -x "$tool" ] || { echo "return_loss: $tool is missing; run make first" >&2; exit 2; }
cd "$SIGNOFF_DIR"
source "$root/benches/characterise/lib.sh"

codes=(0 1 2 3 4 5 6 7)
rm -f return_loss.sp return_loss.log zdiff_*.txt

# the slicer clocks cannot toggle in an AC sweep, so every code is swept with them held low and
# again held high
{
    echo "return loss at the pads"

    # the retime_ff slaves of the slicer load float with their clocks held, so every node gets a shunt
    echo ".option rshunt=1e10"
    # Each ac sweep finds its own operating point and keepopinfo keeps it, so the check below reads
    # the code and clock level that the sweep ran at and no separate op is run. Every operating
    # point of this deck needed gmin stepping, so noopiter skips the direct attempt. KLU is left
    # out because with it one operating point at ss_0p665v_m40c with doubled wires was not found.
    echo ".option keepopinfo noopiter"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $root/benches/ctle/slicer_load.sp"
    cat <<'EOF'
Vdd vdd 0 {vdd}
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Rb0 b0_source b0 100
Rb1 b1_source b1 100
Rb2 b2_source b2 100

EOF
    echo "* common offset code at 64"
    cos_sources 64
    cat <<'EOF'

* 100 ohm differential port, ac coupled as on the board
Vportp sourcep 0 dc 0 ac 0.5
Vportn sourcen 0 dc 0 ac -0.5
Rportp sourcep portp 50
Rportn sourcen portn 50
Ccouplep portp padp 100n
Ccouplen portn padn 100n

Xfront padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend

* clocks held through the mux's source impedance
Vclock clock_level 0 0
Rclock_dp clock_level clk_dp 100
Rclock_dn clock_level clk_dn 100
Rclock_ep clock_level clk_ep 100
Rclock_en clock_level clk_en 100
Xslicers outp outn clk_dp clk_dn clk_ep clk_en vdd 0 ctle_slicer_load_held

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set supply_text = "$&supply"
set sweeps = 0
foreach state low high
  strcmp is_low $state low
  if $is_low eq 0
    alter vclock dc = 0
  else
    alter vclock dc = $supply_text
  end
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = ($code % 2) * $supply_text
    let bit1 = (floor($code / 2) % 2) * $supply_text
    let bit2 = floor($code / 4) * $supply_text
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    ac lin 159 100meg 8g
    set sweep_plot = $curplot
    let count = $sweeps + 1
    set sweeps = "$&count"
    setplot op{$sweeps}
    let held = v(clk_dp)
    let applied = floor(v(b0) / $supply_text + 0.5) + 2 * floor(v(b1) / $supply_text + 0.5) + 4 * floor(v(b2) / $supply_text + 0.5)
    echo "state $state code $code applied $&applied clock $&held"
    setplot $sweep_plot
    * the current of a voltage source flows into its positive node, so the port drives -i
    let zdiff = (v(padp) - v(padn)) / ((i(vportn) - i(vportp)) / 2)
    wrdata zdiff_clock_{$state}_code{$code}.txt zdiff
  end
end
rusage all
.endc
.end
EOF
} > return_loss.sp

if ! ngspice -b return_loss.sp > return_loss.log 2>&1; then
    echo "return_loss: ngspice failed on return_loss.sp, see $SIGNOFF_DIR/return_loss.log" >&2
    exit 1
fi
if grep -qE '^Error|aborted' return_loss.log; then
    echo "return_loss: ngspice reported an error, see $SIGNOFF_DIR/return_loss.log" >&2
    exit 1
fi

# every sweep must have run with the code and the clock level that its file names
for state in low high; do
    for k in "${codes[@]}"; do
        line=$(awk -v s="$state" -v k="$k" '$1 == "state" && $2 == s && $4 == k' return_loss.log | tail -n 1)
        read -r _ _ _ _ _ applied _ held <<< "${line:-x x x x x x x x}"
        if ! awk -v a="$applied" -v k="$k" -v h="$held" -v s="$state" \
            'BEGIN { exit !(a == k && ((s == "low" && h < 0.01) || (s == "high" && h > 0.6))) }'; then
            echo "return_loss: code $k with clocks $state ran with code '$applied' and clock '$held'" >&2
            exit 1
        fi
    done
done

# files of state 0 (clocks low) first, then state 1 (clocks high)
files=()
for state in low high; do
    for k in "${codes[@]}"; do files+=("zdiff_clock_${state}_code$k.txt"); done
done
"$tool" --codes ${#codes[@]} "${files[@]}"
awk -F "= " '/^Total analysis time/ { total = $2; found = 1 } END { if (!found) exit 1; printf "ngspice_cpu_s = %.1f\n", total }' return_loss.log ||
    { echo "return_loss: no analysis time in $SIGNOFF_DIR/return_loss.log" >&2; exit 1; }
