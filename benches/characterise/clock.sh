# Line j of a mux takes a new select on the rising edge of ph(j+8). The data mux steps from code
# k - 1 to k clock_setup_ps before such an edge of line k - 1, and the new line is on from the
# next edge and the old one off after the following one. A code held two periods and one phase
# step then gives every output one pulse of the new line alone before the next line comes on.
# A select change moves an output edge by up to 0.6 ps while it crosses the tree, so the edge
# mux runs two codes ahead of the data mux, 15.625 ps after it, and the setup of 105 ps keeps the
# changes of both muxes out of the time from 20 ps before the gate of a pulse that is read falls
# to its output edge, for mux delays up to 135 ps.
clock_setup_ps=105
clock_hold_periods=2
clock_edge_offset=2
clock_edge_delay_ps=15.625
clock_hold_ps=$(awk -v n="$clock_hold_periods" 'BEGIN { print 125 * n + 7.8125 }')
# The first change comes before the sixth edge of ph8, so that the first code shows four pulses
# of its line alone that no select change has moved, after the synchronisers have settled from
# the start. The cross-coupled outputs of the mux move by up to 1.6 ps from pulse to pulse, so
# two pulses were too few.
clock_first_ps=$(awk -v s="$clock_setup_ps" 'BEGIN { print 167.5 + 6 * 125 - s }')

rail() { [ "$1" -eq 1 ] && echo '{vdd}' || echo 0; }

# select pwl of one code bit of a mux that starts at code offset and steps at first_ps + delay,
# then every hold, with 20 ps edges, as the logic's Gray code behind 100 ohm
select_source() {
    local net=$1 bit=$2 offset=$3 delay=$4 k level next points
    level=$(( ($(gray $(( offset % 16 ))) >> bit) & 1 ))
    points="0 $(rail "$level")"
    for k in $(seq 1 15); do
        next=$(( ($(gray $(( (k + offset) % 16 ))) >> bit) & 1 ))
        if [ "$next" -ne "$level" ]; then
            points="$points $(awk -v f="$clock_first_ps" -v d="$delay" -v h="$clock_hold_ps" -v k="$k" -v r="$(rail "$level")" -v n="$(rail "$next")" \
                'BEGIN { t = f + d + (k - 1) * h; printf "%.4fp %s %.4fp %s", t - 10, r, t + 10, n }')"
            level=$next
        fi
    done
    echo "V$net ${net}_drive 0 pwl($points)"
    echo "R$net ${net}_drive $net 100"
}

# the first-level gates of both trees of both muxes, from which the scan tells which lines drove
# each output edge
gate_vectors() {
    local mux gate j
    for mux in xmux_data xmux_edge; do
        for gate in np nn; do
            for j in $(seq 0 15); do printf ' v(%s.%s%d)' "$mux" "$gate" "$j"; done
        done
    done
}

clock_part() {
    local stop_ps slicer bit limits
    stop_ps=$(awk -v f="$clock_first_ps" -v d="$clock_edge_delay_ps" -v h="$clock_hold_ps" -v s="$clock_setup_ps" \
        'BEGIN { printf "%.0f", f + d + 14 * h + s + 257.8125 + 155 }')

    require_lines 'xmux_data|xmux_edge' 2
    require_lines 'cw_ph[0-9]+' 16
    {
        deck_head "characterisation: phase-mux output edges at every code, loaded as in the lane" "" trap
        echo ".include $root/benches/phases.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        echo "xphases $(printf 'ph%d ' $(seq 0 15))phase_source16 start=100p"
        for bit in 0 1 2 3; do
            select_source "sd$bit" "$bit" 0 0
            select_source "se$bit" "$bit" "$clock_edge_offset" "$clock_edge_delay_ps"
        done
        for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 64; done

        # slicer inputs held at the CTLE output common mode through the CTLE load
        echo "Vcm cm_drive 0 $ctle_cm"
        echo "Rcm_p cm_drive ctlep {250*rscale}"
        echo "Rcm_n cm_drive ctlen {250*rscale}"

        # every lane line but the front end and the demuxes, which load only clkdiv4's outputs
        lane_lines '.*' | grep -Eiv '^(xfront|xdemux_[0-9]+|cw_din[0-9]+|cw_c2p_logic)[[:space:]]'
        cat <<EOF
.tran 5p ${stop_ps}p uic
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
wrdata clock_waves.txt v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)$(gate_vectors)
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
echo "done = 1"
.endc
.end
EOF
    } > clock.sp
    apply_mismatch clock.sp

    # the lane's 5 ps limit, except at ff_0p735v_m40c, where the deck stopped at 5 ps with a time
    # step too small as the lane does and has run through at 4 ps
    limits="5p 4p 3p 2p"
    [[ $SIGNOFF_CORNER == ff_* ]] && limits="4p 3p 2p"
    run_deck clock.sp "${stop_ps}e-12" "$limits"
    cpu_clock=$(deck_cpu clock.sp)

    "$bin/char_clock" clock_waves.txt --first-ps "$clock_first_ps" --hold-ps "$clock_hold_ps" \
        --edge-delay-ps "$clock_edge_delay_ps" --edge-offset "$clock_edge_offset" --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
        --rows clock_rows.txt --shapes clock_shapes.txt --trace clock_trace.txt > clock_summary.txt 2> clock_scan.log \
        || { cat clock_scan.log >&2; fail "the clock edge scan failed"; }
}
