# The trim settles within a period and the slicer keeps no memory of its last decisions, so each
# level is found by a plain bisection of the input, one test a clock period, inside one ngspice
# process. Every slicer starts a level at the centre of the window, from the operating point
# there, for one period that is not counted, then halves the window down to 0.5 mV. Levels 64, 0
# and 127 search the full +-256 mV in ten halvings. Each later level lies between two levels
# already found, so its window is their bracket widened by the margin on both sides, and it takes
# as many halvings as its widest slicer needs. A window's first test at its centre must not follow
# a step of the line, which at ss_0p665v_125c with doubled wires left e1 at level 16 bracketed to
# 3.2 mV only.
threshold_levels=(64 0 127 32 96 16 48 80 112)
threshold_window_mv=256
threshold_steps=10
threshold_final_mv=0.5
threshold_margin_mv=6
declare -A threshold_bracket=([32]="0 64" [96]="64 127" [16]="0 32" [48]="32 64" [80]="64 96" [112]="96 127")

# The last decisions of a bisection must bracket the flip within 2 mV. The slicer's flip still leans
# on its recent inputs by several mV at the slow corners (slicer_history), so one late decision can
# leave a wider gap than the 0.5 mV of the last halving: e1 at level 16 gave 1.42 mV at
# ss_0p665v_125c with doubled wires, and the flip is then known to within 0.71 mV.
threshold_resolution_mv=2

# the decision is read 80 ps after the clock edge and the line moves 5 ps later, so it has settled
# for 30 ps before the next edge
threshold_read_ps=80

# the lane's slicers, each on a line of its own from a source behind the CTLE load, with the
# lane's CTLE output wire on each leg, so every slicer can be searched at once; the outputs carry
# their lane wires, and the retimers are left out because their dynamic nodes float at the
# operating point, which then fails to converge now and then
slicer_lines() {
    local slicer
    for slicer in d0 d1 e0 e1; do
        lane_lines "xslicer_$slicer" | sed -E "s/^([^ ]+) +ctlep +ctlen /\1 line_${slicer}p line_${slicer}n /"
        lane_lines 'cw_ctlep' | sed -E "s/^([^ ]+) +ctlep /\1_$slicer line_${slicer}p /"
        lane_lines 'cw_ctlen' | sed -E "s/^([^ ]+) +ctlen /\1_$slicer line_${slicer}n /"
        echo "Vline_${slicer}p line_${slicer}p_drive 0 pwl(0 $ctle_cm)"
        echo "Vline_${slicer}n line_${slicer}n_drive 0 pwl(0 $ctle_cm)"
        echo "Rline_${slicer}p line_${slicer}p_drive line_${slicer}p {250*rscale}"
        echo "Rline_${slicer}n line_${slicer}n_drive line_${slicer}n {250*rscale}"
        trim_sources "$slicer" 64
    done
    lane_lines 'cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?'
}

# control lines that move a slicer's line from the differential in last_<slicer> to the one in
# level_<slicer>, with a 10 ps ramp starting 5 ps after the vector now
line_move() {
    local slicer=$1
    cat <<EOF
let from_p = $ctle_cm + last_$slicer/2
let from_n = $ctle_cm - last_$slicer/2
let to_p = $ctle_cm + level_$slicer/2
let to_n = $ctle_cm - level_$slicer/2
let ramp_start = now + 5p
let ramp_end = now + 15p
alter @vline_${slicer}p[pwl] = [ 0 \$&from_p \$&ramp_start \$&from_p \$&ramp_end \$&to_p ]
alter @vline_${slicer}n[pwl] = [ 0 \$&from_n \$&ramp_start \$&from_n \$&ramp_end \$&to_n ]
let last_$slicer = level_$slicer
EOF
}

# one bisection of every slicer at one trim level, from the operating point at that level
threshold_search() {
    local index=$1 level=$2 slicer below above
    echo "* level $level"
    if [ -n "${threshold_bracket[$level]:-}" ]; then echo "let steps = 0"; else echo "let steps = $threshold_steps"; fi
    for slicer in d0 d1 e0 e1; do
        trim_alters "$slicer" "$level"
        if [ -n "${threshold_bracket[$level]:-}" ]; then
            read -r below above <<< "${threshold_bracket[$level]}"
            echo "let low_$slicer = ((\$low_${slicer}_$below) + (\$low_${slicer}_$above))/2 - mag((\$low_${slicer}_$below) - (\$low_${slicer}_$above))/2 - ${threshold_margin_mv}e-3"
            echo "let high_$slicer = ((\$high_${slicer}_$below) + (\$high_${slicer}_$above))/2 + mag((\$high_${slicer}_$below) - (\$high_${slicer}_$above))/2 + ${threshold_margin_mv}e-3"
            echo "let steps_$slicer = ceil(ln((high_$slicer - low_$slicer)/${threshold_final_mv}e-3)/ln(2) - 1e-6)"
            echo "if steps_$slicer gt steps"
            echo "  let steps = steps_$slicer"
            echo "end"
        else
            echo "let low_$slicer = -${threshold_window_mv}e-3"
            echo "let high_$slicer = ${threshold_window_mv}e-3"
        fi
        echo "let level_$slicer = (low_$slicer + high_$slicer)/2"
        echo "let start_p = $ctle_cm + level_$slicer/2"
        echo "let start_n = $ctle_cm - level_$slicer/2"
        echo "alter @vline_${slicer}p[pwl] = [ 0 \$&start_p 1 \$&start_p ]"
        echo "alter @vline_${slicer}n[pwl] = [ 0 \$&start_n 1 \$&start_n ]"
        echo "let last_$slicer = level_$slicer"
    done
    echo "let search_stop = ${slicer_crossing_ps}p + steps*125p + 115p"
    echo "echo \"threshold_halvings_$level = \$&steps\""
    echo "let period = 0"
    echo "let started = 0"
    cat <<EOF
while period le steps
  let now = ${slicer_crossing_ps}p + period*125p + ${threshold_read_ps}p
  delete all
  stop when time > \$&now
  if started eq 0
    tran 4p \$&search_stop
    let started = 1
  else
    resume
  end
  let now = time[length(time) - 1]
EOF
    for slicer in d0 d1 e0 e1; do
        cat <<EOF
  if period gt 0
    if v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2
      let high_$slicer = level_$slicer
    else
      let low_$slicer = level_$slicer
    end
  end
  let level_$slicer = (low_$slicer + high_$slicer)/2
EOF
        line_move "$slicer" | sed 's/^/  /'
    done
    cat <<EOF
  let period = period + 1
end
EOF
    # the bounds of every search are kept as variables, which outlive the plot of their run
    for slicer in d0 d1 e0 e1; do
        echo "set low_${slicer}_$level = \"\$&low_$slicer\""
        echo "set high_${slicer}_$level = \"\$&high_$slicer\""
    done
    cat <<EOF
delete all
resume
wrdata threshold_$index.txt v(line_d0p) v(line_d0n) v(line_d1p) v(line_d1n) v(line_e0p) v(line_e0n) v(line_e1p) v(line_e1n) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)
EOF
}

threshold_part() {
    local index=0 level

    require_lines 'xslicer_(d0|d1|e0|e1)' 4
    require_lines 'cw_ctle[pn]' 2
    {
        deck_head "characterisation: slicer threshold against trim level, each slicer driven directly" "$slicer_accuracy trtol=2" gear "$slicer_shunt"
        echo ".include $root/benches/phases.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        slicer_clocks
        slicer_lines
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "* alters"
        for level in "${threshold_levels[@]}"; do
            index=$(( index + 1 ))
            threshold_search "$index" "$level"
        done
        echo "rusage all"
        echo 'echo "done = 1"'
        echo ".endc"
        echo ".end"
    } > threshold.sp
    apply_mismatch threshold.sp
    run_deck threshold.sp searched
    cpu_threshold=$(deck_cpu threshold.sp)

    {
        echo "# generated by benches/characterise/run.sh from the threshold run"
        echo "corner $SIGNOFF_CORNER"
        echo "seed $seed"
        echo "# slicer level threshold_mv"
    } > "$outdir/slicer_offset.txt"
    : > threshold_rows.txt
    : > threshold_scan.log
    index=0
    for level in "${threshold_levels[@]}"; do
        index=$(( index + 1 ))
        [ -s "threshold_$index.txt" ] || fail "the search at level $level did not run, see threshold.log"
        "$bin/char_threshold" "threshold_$index.txt" --level "$level" --vdd "$SIGNOFF_VDD" --start-ps 225 \
            --resolution-mv "$threshold_resolution_mv" >> threshold_rows.txt 2>> threshold_scan.log \
            || { tail -n 1 threshold_scan.log >&2; fail "the threshold scan at level $level failed"; }
    done
    sort -s -k1,1 -k2,2n threshold_rows.txt >> "$outdir/slicer_offset.txt"
}
