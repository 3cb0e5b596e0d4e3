# levels 32, 31, 16, 47, 0 and 63 in this order, as 6-bit codes. Each search ramps the input up
# from below the expected flip (mid_N is the flip found at the N-th code, 4.5 mV a level is
# nominal), first in coarse steps a period until the first 1, then from 4 mV below the last 0 in
# fine steps until three 1s in a row. The slicer's threshold leans on the inputs and decisions of
# the last nanosecond or so, so the fine ramp starts after five periods at its first level, and
# every flip is taken on a slow rising ramp, as the residual bench takes it. The flips are kept in
# control variables, because every analysis starts a plot of its own.
# code, expected flip, start below it, coarse step, fine step, at most this many periods
threshold_searches=(
    "0 -2.25e-3 90e-3 10e-3 1e-3 48"
    "32 mid_1+3e-3 9e-3 3e-3 1e-3 36"
    "47 (mid_1+mid_2)/2+15.5*4.5e-3 20e-3 5e-3 1e-3 40"
    "15 mid_1+mid_2-mid_3 12e-3 4e-3 1e-3 36"
    "63 mid_3+16*(mid_3-mid_4)/31 15e-3 5e-3 2e-3 36"
    "31 mid_4-16*(mid_3-mid_4)/31 15e-3 5e-3 2e-3 36"
)

threshold_hold_periods=5
threshold_drop_mv=4
threshold_ones=3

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
        trim_sources "$slicer" 0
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

# one ramp search of every slicer at one trim code, one step a clock period after a first period
# that settles the latch; the decision is read 65 ps after the clock edge and the line moves at
# once, so it settles for 50 ps before the next edge. Mode 1 is the coarse ramp, 2 the hold below
# the first 1, 3 the fine ramp and 4 done.
threshold_search() {
    local index=$1 code=$2 centre=$3 below=$4 coarse=$5 fine=$6 periods=$7 stop slicer
    stop=$(awk -v c="$slicer_crossing_ps" -v n="$periods" 'BEGIN { printf "%.2f", c + 125 * n + 110 }')
    echo "* code $code, level $(trim_level "$code")"
    for slicer in d0 d1 e0 e1; do
        trim_alters "$slicer" "$code"
        echo "let level_$slicer = $(echo "$centre" | sed -E "s/mid_([0-9])/(\\\$mid_${slicer}_\1)/g") - $below"
        echo "let to_p = $ctle_cm + level_$slicer/2"
        echo "let to_n = $ctle_cm - level_$slicer/2"
        echo "alter @vline_${slicer}p[pwl] = [ 0 \$&to_p 1 \$&to_p ]"
        echo "alter @vline_${slicer}n[pwl] = [ 0 \$&to_n 1 \$&to_n ]"
        echo "let last_$slicer = level_$slicer"
        echo "let mode_$slicer = 1"
        echo "let count_$slicer = 0"
    done
    echo "let period = 0"
    echo "let started = 0"
    cat <<EOF
while period le $periods
  let now = ${slicer_crossing_ps}p + period*125p + 65p
  delete all
  stop when time > \$&now
  if started eq 0
    tran 5p ${stop}p
    let started = 1
  else
    resume
  end
  let now = time[length(time) - 1]
EOF
    for slicer in d0 d1 e0 e1; do
        cat <<EOF
  let one = v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2
  if period gt 0
    if mode_$slicer eq 1
      if one gt 0
        let mode_$slicer = 2
        let count_$slicer = 0
        let level_$slicer = level_$slicer - $coarse - ${threshold_drop_mv}e-3
      else
        let level_$slicer = level_$slicer + $coarse
      end
    else
      if mode_$slicer eq 2
        let count_$slicer = count_$slicer + 1
        if count_$slicer ge $threshold_hold_periods
          let mode_$slicer = 3
          let count_$slicer = 0
          let level_$slicer = level_$slicer + $fine
        end
      else
        if mode_$slicer eq 3
          if one gt 0
            let count_$slicer = count_$slicer + 1
          else
            let count_$slicer = 0
          end
          if count_$slicer ge $threshold_ones
            let mode_$slicer = 4
          else
            let level_$slicer = level_$slicer + $fine
          end
        end
      end
    end
  end
EOF
        line_move "$slicer" | sed 's/^/  /'
    done
    cat <<EOF
  let period = period + 1
  if mode_d0 + mode_d1 + mode_e0 + mode_e1 eq 16
    break
  end
end
EOF
    for slicer in d0 d1 e0 e1; do
        echo "if mode_$slicer ne 4"
        echo "  echo \"threshold search of $slicer at code $code did not finish in $periods periods\""
        echo "end"
        echo "let mid = level_$slicer - ($threshold_ones - 0.5)*$fine"
        echo "set mid_${slicer}_$index = \"\$&mid\""
    done
    echo "wrdata threshold_$index.txt v(line_d0p) v(line_d0n) v(line_d1p) v(line_d1n) v(line_e0p) v(line_e0n)" \
        "v(line_e1p) v(line_e1n) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)"
}

threshold_part() {
    local index=0 search code

    require_lines 'xslicer_(d0|d1|e0|e1)' 4
    require_lines 'cw_ctle[pn]' 2
    {
        deck_head "characterisation: slicer threshold against trim code, each slicer driven directly" "$slicer_accuracy trtol=2" gear "$slicer_shunt"
        echo ".include $root/benches/phases.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vss vss 0 0"
        slicer_clocks
        slicer_lines
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "* alters"
        for search in "${threshold_searches[@]}"; do
            index=$(( index + 1 ))
            threshold_search "$index" $search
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
        echo "# slicer code level threshold_mv"
    } > "$outdir/slicer_offset.txt"
    : > threshold_rows.txt
    : > threshold_scan.log
    index=0
    for search in "${threshold_searches[@]}"; do
        index=$(( index + 1 ))
        code=${search%% *}
        [ -s "threshold_$index.txt" ] || fail "the search at code $code did not run, see threshold.log"
        "$bin/char_threshold" "threshold_$index.txt" --code "$code" --vdd "$SIGNOFF_VDD" --start-ps 225 \
            >> threshold_rows.txt 2>> threshold_scan.log \
            || { tail -n 1 threshold_scan.log >&2; fail "the threshold scan at code $code failed"; }
    done
    sort -s -k1,1 -k3,3n threshold_rows.txt >> "$outdir/slicer_offset.txt"
}
