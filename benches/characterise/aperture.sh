# each slicer's aperture delay: a line step moved against its clock edge, bisected for a rising and
# a falling step on alternate periods, with the clock edge replayed from the mux output. The run
# takes steps of at most 1 ps, because at 4 ps the instant comes out 0.9 ps early.

aperture_steps=7
aperture_window_ps=30
aperture_swing_mv=50

# one period of a mux output from the clock run, replayed by the pwl function of a behavioural
# source, so it holds no breakpoint; a pwl source puts a breakpoint at every point, and ngspice
# then took ten times as long. The mid-swing rising crossings fall where the bench phases of the
# threshold run cross, and the clock is low before its first period.
clock_source() {
    local slicer=$1 output=$2
    awk -v output="$output" -v first="$slicer_crossing_ps" '
        BEGIN { n = 0 }
        $1 == output { t[n] = $2; v[n] = $3; n++ }
        END {
            if (n < 10) exit 1
            printf "v = time*1e12 < %.4f ? %.6f : pwl(time*1e12 - %.4f - 125*floor((time*1e12 - %.4f)/125), ", \
                first + t[0], v[0], first, first + t[0]
            for (i = 0; i < n; i++) printf "%s%.4f, %.6f", i ? ", " : "", t[i], v[i]
            printf ", %.4f, %.6f)\n", t[0] + 125, v[0]
        }' clock_shapes.txt
}

# control lines that put a step of one slicer's line at now_<slicer> plus offset_<slicer>, from
# the level in last_<slicer> to the one in level_<slicer>, with 15 ps edges
step_move() {
    local slicer=$1
    cat <<EOF
let from_p = $ctle_cm + last_$slicer/2
let from_n = $ctle_cm - last_$slicer/2
let to_p = $ctle_cm + level_$slicer/2
let to_n = $ctle_cm - level_$slicer/2
let ramp_start = edge_$slicer + offset_$slicer - 7.5p
let ramp_end = edge_$slicer + offset_$slicer + 7.5p
alter @vline_${slicer}p[pwl] = [ 0 \$&from_p \$&ramp_start \$&from_p \$&ramp_end \$&to_p ]
alter @vline_${slicer}n[pwl] = [ 0 \$&from_n \$&ramp_start \$&from_n \$&ramp_end \$&to_n ]
let last_$slicer = level_$slicer
EOF
}

aperture_part() {
    local slicer output periods stop threshold expression
    declare -A centre
    for slicer in d0 d1 e0 e1; do
        threshold=$(awk -v s="$slicer" '$1 == s && $2 == 64 { print $3 }' threshold_rows.txt)
        [ -n "$threshold" ] || fail "no threshold of $slicer at level 64 for the aperture run"
        centre[$slicer]=$threshold
    done
    periods=$(( 2 * aperture_steps + 2 ))
    stop=$(awk -v c="$slicer_crossing_ps" -v n="$(( periods - 1 ))" 'BEGIN { printf "%.2f", c + 125 * n + 110 }')

    {
        deck_head "characterisation: slicer aperture delay against a line step, mux-shaped clock edges" "$slicer_accuracy" gear "$slicer_shunt"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        for slicer in d0 d1 e0 e1; do
            case $slicer in d0) output=clk_dp ;; d1) output=clk_dn ;; e0) output=clk_ep ;; e1) output=clk_en ;; esac
            expression=$(clock_source "$slicer" "$output") || fail "no clock shape of $output"
            echo "B$output ${output}_drive 0 $expression"
            echo "R$output ${output}_drive $output 100"
        done
        slicer_lines
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "* alters"

        # start below the threshold, then a rising step on odd periods and a falling one on even
        for slicer in d0 d1 e0 e1; do
            echo "let centre_$slicer = ${centre[$slicer]}e-3"
            echo "let level_$slicer = centre_$slicer - ${aperture_swing_mv}e-3"
            echo "let to_p = $ctle_cm + level_$slicer/2"
            echo "let to_n = $ctle_cm - level_$slicer/2"
            echo "alter @vline_${slicer}p[pwl] = [ 0 \$&to_p 1 \$&to_p ]"
            echo "alter @vline_${slicer}n[pwl] = [ 0 \$&to_n 1 \$&to_n ]"
            echo "let last_$slicer = level_$slicer"
            echo "let rise_low_$slicer = -${aperture_window_ps}p"
            echo "let rise_high_$slicer = ${aperture_window_ps}p"
            echo "let fall_low_$slicer = -${aperture_window_ps}p"
            echo "let fall_high_$slicer = ${aperture_window_ps}p"
        done
        echo "let period = 0"
        echo "let started = 0"
        cat <<EOF
while period lt $(( periods - 1 ))
  let now = ${slicer_crossing_ps}p + period*125p + 65p
  delete all
  stop when time > \$&now
  if started eq 0
    tran 5p ${stop}p
    let started = 1
  else
    resume
  end
EOF
        for slicer in d0 d1 e0 e1; do
            cat <<EOF
  let seen = v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2
  let rising = period - 2*floor(period/2)
  if period gt 0
    if rising gt 0
      if seen gt 0
        let rise_low_$slicer = offset_$slicer
      else
        let rise_high_$slicer = offset_$slicer
      end
    else
      if seen gt 0
        let fall_high_$slicer = offset_$slicer
      else
        let fall_low_$slicer = offset_$slicer
      end
    end
  end
  let edge_$slicer = ${slicer_crossing_ps}p + (period + 1)*125p
  if rising gt 0
    let offset_$slicer = (fall_low_$slicer + fall_high_$slicer)/2
    let level_$slicer = centre_$slicer - ${aperture_swing_mv}e-3
  else
    let offset_$slicer = (rise_low_$slicer + rise_high_$slicer)/2
    let level_$slicer = centre_$slicer + ${aperture_swing_mv}e-3
  end
EOF
            step_move "$slicer" | sed 's/^/  /'
        done
        cat <<EOF
  let period = period + 1
end
delete all
resume
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
wrdata aperture_waves.txt v(line_d0p) v(line_d0n) v(line_d1p) v(line_d1n) v(line_e0p) v(line_e0n) v(line_e1p) v(line_e1n) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)
rusage all
echo "done = 1"
.endc
.end
EOF
    } > aperture.sp
    apply_mismatch aperture.sp
    run_deck aperture.sp "${stop}e-12" "1p 0.7p 0.5p"
    cpu_aperture=$(deck_cpu aperture.sp)

    "$bin/char_aperture" aperture_waves.txt --vdd "$SIGNOFF_VDD" --start-ps 225 \
        --level-d0 "${centre[d0]}" --level-d1 "${centre[d1]}" --level-e0 "${centre[e0]}" --level-e1 "${centre[e1]}" \
        > aperture_line.txt 2> aperture_scan.log || { cat aperture_scan.log >&2; fail "the aperture scan failed"; }
}
