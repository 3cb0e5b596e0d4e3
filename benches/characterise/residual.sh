#!/bin/bash
# usage: residual.sh [FOLDER], inside a sign-off command bench, with boost, seed, trims
# ("d0 d1 e0 e1", levels 0 to 127) and cos_code (0 to 127) in the environment
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
: "${boost:?boost code in use}" "${seed:?mismatch seed}" "${trims:?four trim levels, d0 d1 e0 e1}"
: "${cos_code:?common offset code}"
work=${1:-residual}
mkdir -p "$work"
work=$(cd "$work" && pwd)
source "$here/lib.sh"
for tool in mismatch char_residual; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing; run make first"
done
read -r -a levels <<< "$trims"
[ "${#levels[@]}" -eq 4 ] || fail "trims must hold four levels, d0 d1 e0 e1"
for level in "${levels[@]}" "$cos_code"; do
    [[ $level =~ ^[0-9]+$ ]] && (( level <= 127 )) || fail "trim level or common code '$level' is not 0 to 127"
done
cd "$work"

# far end idle, then down to -span in 100 ps, held while the CTLE settles, then a slow ramp to
# +span; the coupling capacitors pass every change of the far end and block its idle level
span_mv=${RESIDUAL_SPAN_MV:-40}
ramp_from_ps=850
ramp_to_ps=$(( ramp_from_ps + 28 * 125 ))
stop_ps=$(( ramp_to_ps + 100 ))
{
    echo ".subckt far_end outp outn"
    for leg in p n; do
        sign=$([ $leg = p ] && echo 1 || echo -1)
        awk -v s="$sign" -v a="$span_mv" -v from="$ramp_from_ps" -v to="$ramp_to_ps" -v leg="$leg" 'BEGIN {
            printf "Vfar%s source%s 0 pwl(0 0 500p 0 600p %g %dp %g %dp %g)\n", leg, leg, -s * a * 1e-3, from,
                -s * a * 1e-3, to, s * a * 1e-3 }'
        echo "Rfar$leg source$leg out$leg 50"
    done
    echo ".ends far_end"
} > far_end_ramp.inc

{
    deck_head "slicer residual offset through the front end, line idle and a slow far-end ramp" "$slicer_accuracy" gear "$slicer_shunt"
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $root/benches/channel/channel.sp"
    echo ".include $root/benches/phases.sp"
    echo ".include $work/far_end_ramp.inc"
    echo "Vdd vdd 0 {vdd}"
    echo "Vss vss 0 0"
    echo "xphases clk_dp ph1 ph2 ph3 clk_ep ph5 ph6 ph7 clk_dn ph9 ph10 ph11 clk_en ph13 ph14 ph15 phase_source16 start=100p"
    echo "xfar farp farn far_end"
    echo "xchannel farp farn padp padn board_channel"
    for i in 0 1 2; do digital_source "b$i" $(( (boost >> i) & 1 )); done
    cos_sources "$cos_code"
    index=0
    for slicer in d0 d1 e0 e1; do
        trim_sources "$slicer" "${levels[$index]}"
        index=$(( index + 1 ))
    done

    # as the pulse run: front end, CTLE wires, slicers and their wires, no retimers
    lane_lines 'xfront|cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?'
    cat <<EOF
.tran 5p ${stop_ps}p
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
wrdata residual_waves.txt v(ctlep) v(ctlen) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
echo "done = 1"
.endc
.end
EOF
} > residual.sp
require_lines 'xslicer_(d0|d1|e0|e1)' 4
apply_mismatch residual.sp
run_deck residual.sp "${stop_ps}e-12"

"$bin/char_residual" residual_waves.txt --vdd "$SIGNOFF_VDD" --idle-from-ps 225 --idle-to-ps 475 \
    --ramp-from-ps "$ramp_from_ps" > residual_figures.txt || fail "the residual scan failed"
grep -E '^residual_mv(_[de][01])? = ' residual_figures.txt
echo "residual_cpu_s = $(deck_cpu residual.sp)"
