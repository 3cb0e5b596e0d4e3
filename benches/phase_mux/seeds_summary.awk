# worst spacing error and even/odd skew over the seeds' lines, against limit in ps
function abs(x) { return x < 0 ? -x : x }
function number(x) { return x ~ /^-?[0-9]+(\.[0-9]+)?$/ }

{
    if (NF != 12 || $1 != "seed" || $3 != "spacing_error_ps" || $5 != "odd_skew_ps" || $7 != "odd_codes" ||
        $9 != "first_pulse_codes" || $11 != "cpu_s" || !number($2) || !number($4) || !number($6) ||
        !number($8) || !number($10) || !number($12)) {
        printf "phase_mux seeds: line %d is not a seed's figures: %s\n", NR, $0 > "/dev/stderr"
        bad = 1
        exit 1
    }
    n++
    if (n == 1 || abs($4) > abs(spacing)) { spacing = $4; spacing_seed = $2 }
    if (n == 1 || abs($6) > abs(skew)) { skew = $6; skew_seed = $2 }
    odd += $8
    first += $10
    cpu += $12
    over += abs($4) > limit || abs($6) > limit
}

END {
    if (bad) exit 1
    if (n == 0 || limit == "") {
        print "phase_mux seeds: no seed's figures, or no limit" > "/dev/stderr"
        exit 1
    }
    printf "seeds = %d\n", n
    printf "spacing_error_worst_ps = %s\nspacing_error_worst_seed = %d\n", spacing, spacing_seed
    printf "odd_skew_worst_ps = %s\nodd_skew_worst_seed = %d\n", skew, skew_seed
    printf "odd_codes = %d\n", odd
    printf "first_pulse_codes = %d\n", first
    printf "seeds_over_%gps = %d\n", limit, over
    printf "ngspice_cpu_s = %.0f\n", cpu
}
