# pulse response of channel, termination and both CTLE stages, loaded by the four clocked slicers

# far end from idle: bit 10 is +1 and bit 50 is -1, so each response has 40 UI to itself; then the
# same pair at a quarter of the amplitude at bits 90 and 106, whose scaled responses against the full
# ones give the front end's compression
launch_ps=0
plus_bit=10
minus_bit=50
record_ps=2500
small_plus_bit=90
small_minus_bit=106
small_record_ps=1000

# one-UI pulses of 15 ps edges per leg, 0.4 V or 0.1 V open circuit each, at the lane's bit times
pulse_far_end() {
    awk -v plus="$plus_bit" -v minus="$minus_bit" -v small_plus="$small_plus_bit" -v small_minus="$small_minus_bit" \
        -v launch="$launch_ps" '
        function pulse(bit, level,   t) {
            t = launch + bit * 62.5
            printf " %gp 0 %gp %g %gp %g %gp 0", t, t + 15, level, t + 62.5, level, t + 77.5
        }
        BEGIN {
            print ".subckt far_end outp outn"
            printf "Vfarp sourcep 0 pwl(0 0"
            pulse(plus, 0.4); pulse(minus, -0.4); pulse(small_plus, 0.1); pulse(small_minus, -0.1)
            print ")"
            printf "Vfarn sourcen 0 pwl(0 0"
            pulse(plus, -0.4); pulse(minus, 0.4); pulse(small_plus, -0.1); pulse(small_minus, 0.1)
            print ")"
            print "Rfarp sourcep outp 50"
            print "Rfarn sourcen outn 50"
            print ".ends far_end"
        }'
}

pulse_part() {
    local plus_ps minus_ps small_plus_ps small_minus_ps stop_ps slicer
    plus_ps=$(awk -v b="$plus_bit" -v l="$launch_ps" 'BEGIN { print l + b * 62.5 }')
    minus_ps=$(awk -v b="$minus_bit" -v l="$launch_ps" 'BEGIN { print l + b * 62.5 }')
    small_plus_ps=$(awk -v b="$small_plus_bit" -v l="$launch_ps" 'BEGIN { print l + b * 62.5 }')
    small_minus_ps=$(awk -v b="$small_minus_bit" -v l="$launch_ps" 'BEGIN { print l + b * 62.5 }')
    stop_ps=$(awk -v m="$small_minus_ps" -v r="$small_record_ps" 'BEGIN { print m + r }')

    require_lines 'xfront' 1
    require_lines 'xslicer_(d0|d1|e0|e1)' 4
    pulse_far_end > far_end_pulse.inc
    {
        deck_head "characterisation: pulse response at the CTLE output, four slicers on it" "" trap
        echo ".include $root/circuits/rx_frontend.sp"
        echo ".include $root/benches/channel/channel.sp"
        echo ".include $root/benches/phases.sp"
        echo ".include $work/far_end_pulse.inc"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"

        # slicer clocks straight from the bench phases of the data code 0
        echo "xphases clk_dp ph1 ph2 ph3 clk_ep ph5 ph6 ph7 clk_dn ph9 ph10 ph11 clk_en ph13 ph14 ph15 phase_source16 start=100p"
        echo "xfar farp farn far_end"
        echo "xchannel farp farn padp padn board_channel"
        for i in 0 1 2; do digital_source "b$i" $(( (boost >> i) & 1 )); done
        for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 0; done

        # the lane's front end, its CTLE wires, slicers and their clock and output wires; the
        # retimers and clkdiv4 have floating or conflicting nodes while every clock is low, so
        # they are left out, with the demuxes
        lane_lines 'xfront|cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?'
        cat <<EOF
.tran 5p ${stop_ps}p
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
meas tran pad_start find v(padp) at=0
meas tran ctle_p avg v(ctlep) from=250p to=${plus_ps}p
meas tran ctle_n avg v(ctlen) from=250p to=${plus_ps}p
wrdata pulse_waves.txt v(ctlep) v(ctlen)
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
echo "done = 1"
.endc
.end
EOF
    } > pulse.sp
    apply_mismatch pulse.sp
    run_deck pulse.sp "${stop_ps}e-12"
    cpu_pulse=$(deck_cpu pulse.sp)
    ctle_cm=$(awk -v p="$(figure ctle_p pulse.log)" -v n="$(figure ctle_n pulse.log)" 'BEGIN { printf "%.5f", (p + n) / 2 }')

    "$bin/char_pulse" pulse_waves.txt --pos ctlep --neg ctlen --plus-ps "$plus_ps" --minus-ps "$minus_ps" \
        --length-ps "$record_ps" --step-ps 1 --idle-from-ps 250 --idle-to-ps "$plus_ps" --launch-ps "$launch_ps" \
        --small-plus-ps "$small_plus_ps" --small-minus-ps "$small_minus_ps" --small-length-ps "$small_record_ps" \
        --small-amplitude-mv 100 --amplitude-mv 400 --corner "$SIGNOFF_CORNER" --boost "$boost" --seed "$seed" \
        --output "$outdir/pulse.txt" > pulse_summary.txt || fail "the pulse extraction failed"
    echo "ctle_cm_v = $ctle_cm" >> pulse_summary.txt
}
