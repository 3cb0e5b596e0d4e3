# rising-edge time of each phase-mux output at every code, both muxes loaded as in the lane

# code k is held from clock_first + (k - 1) x clock_dwell, code 0 from the start; the edge mux
# runs four codes ahead
clock_first_ps=1000
clock_dwell_ps=625

rail() { [ "$1" -eq 1 ] && echo '{vdd}' || echo 0; }

# select pwl of one code bit, 20 ps edges, as the logic's Gray code behind 100 ohm
select_source() {
    local net=$1 bit=$2 offset=$3 k level next t points
    level=$(( ($(gray $(( offset % 16 ))) >> bit) & 1 ))
    points="0 $(rail "$level")"
    for k in $(seq 1 15); do
        next=$(( ($(gray $(( (k + offset) % 16 ))) >> bit) & 1 ))
        if [ "$next" -ne "$level" ]; then
            t=$(( clock_first_ps + (k - 1) * clock_dwell_ps ))
            points="$points $(( t - 10 ))p $(rail "$level") $(( t + 10 ))p $(rail "$next")"
            level=$next
        fi
    done
    echo "V$net ${net}_drive 0 pwl($points)"
    echo "R$net ${net}_drive $net 100"
}

clock_part() {
    local stop_ps slicer bit
    stop_ps=$(( clock_first_ps + 15 * clock_dwell_ps + 200 ))

    require_lines 'xmux_data|xmux_edge' 2
    require_lines 'cw_ph[0-9]+' 16
    {
        deck_head "characterisation: phase-mux output edges at every code, loaded as in the lane"
        echo ".include $root/benches/phases.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        echo "xphases $(printf 'ph%d ' $(seq 0 15))phase_source16 start=100p"
        for bit in 0 1 2 3; do
            select_source "sd$bit" "$bit" 0
            select_source "se$bit" "$bit" 4
        done
        for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 0; done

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
wrdata clock_waves.txt v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
echo "done = 1"
.endc
.end
EOF
    } > clock.sp
    apply_mismatch clock.sp
    run_deck clock.sp "${stop_ps}e-12"
    cpu_clock=$(deck_cpu clock.sp)

    "$bin/char_clock" clock_waves.txt --first-ps "$clock_first_ps" --dwell-ps "$clock_dwell_ps" \
        --edge-offset 4 --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
        --rows clock_rows.txt --shapes clock_shapes.txt > clock_summary.txt || fail "the clock edge scan failed"
}
