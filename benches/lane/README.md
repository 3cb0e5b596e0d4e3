# Lane bench

`run.sh` is the command bench `lane` of the sign-off configuration. It includes the corner header
and the cells that the sign-off tool hands it, and the levels above (`circuits/rx_frontend.sp`,
`circuits/rx_lane.sp`), the board channel and the bench phase source by path. `make lane` runs it
through `signoff sim` at one corner.

## Sequence

1. `prbs_pwl` writes the far end: PRBS-7 from seed 0x7f, 32 UI of idle that are the end of the
   previous PRBS period, then 160 bits, 0.8 Vppd into a matched 100 ohm load from 50 ohm legs
   with 15 ps edges.
2. The front end alone runs through the channel for 6 ns. Its CTLE output is written for the
   eye scan, and the pad level at the operating point is kept.
3. The data mux alone runs at code 0 for 1.2 ns, for the instant of its rising clkp edge.
4. For each of the 16 codes the sampling instant is that edge plus k x 7.8125 ps plus the
   slicer's aperture delay at the corner. `eye_scan --at` gives the vertical opening of the
   folded CTLE eye at each instant, and the code with the largest opening is the data code. The
   edge code is four steps later.
5. The whole lane runs for 11.5 ns (184 UI) with those codes, trims at +0 and boost code 6.
   It starts with `uic` from the pad level of step 2, because the divider and the dynamic flops
   give the lane no operating point of its own, and the board's 100 nF coupling capacitors would
   otherwise take microseconds to charge.
6. `lane_compare` samples `din` at every rising c2p edge after 2.5 ns, forms the data stream in
   the stated order of `din`, takes one PRBS-7 alignment for the whole window and counts errors.
   `eye_scan` measures the CTLE eye of the lane itself over the same window.

The codes are the bench's own until the logic finds them on the model: the trims are +0, the
boost code is the one in `boost_code`, and the data code comes from the sweep above.

| Figure | Meaning |
|---|---|
| errors, bits_compared | bit errors and data bits compared after 2.5 ns |
| alignment | the PRBS-7 offset of the window |
| ctle_eye_height_mv, ctle_eye_width_ui | CTLE output eye of the lane run, width at the level midway between the inner rails |
| energy_pj_per_bit | the lane's VDD current over the compared window times VDD and one UI |
| pad_cm_v | the pad common mode over the compared window, set by the termination |
| boost_code, data_code, edge_code | the codes of the run |

The script exits non-zero when a tool is missing, when ngspice fails or stops short of its stop
time, or when a figure cannot be read.

## Simulator settings

Every deck sets `.option rshunt=1e10 method=gear` and a 5 ps step limit. The shunt lets the
dynamic flops of the phase muxes reach an operating point. Gear integration avoids a stall of the
trapezoidal rule at the far end's PWL corners. The bench phases are clipped sines (see
`benches/phases.sp`), whose edges carry no breakpoints. With pulse sources and a 1 ps limit the
whole lane took about 1800 time points a nanosecond and some 40 CPU minutes at typical.
