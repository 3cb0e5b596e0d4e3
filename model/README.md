# Link model

The link model is a bit-by-bit C++17 simulator built around the Verilated `rx_core`. It runs the
far end, the board channel and both CTLE stages as one characterised pulse response, the four
slicers on the clocks of the two phase muxes, and the logic at 2 GHz, so the data and phase loops
close through the logic as in the lane. Every parameter comes from the four block
characterisations of one corner (`pulse.txt`, `slicer_offset.txt`, `clock_edges.txt`,
`ctle_offset.txt`) and the loop's delays measured on the lane (`loop_latency.txt`). An error
rate from the model is an estimate. It assumes 1 ps rms random jitter at each slicer and no other
noise.

## Equations

The CTLE output is

    v(t) = idle + c(cos) + f(x(t)),  x(t) = sum over n of a_n q(t - launch - n UI (1 + delta) - s(t))

with a_n = +1 or -1 for a sent 1 or 0 and 0 while the far end idles, delta the frequency offset
of the far end and s(t) = (A / 2) UI sin(2 pi f (t - t_on)) its sinusoidal jitter of A UIpp
from t_on. The front end's compression is the static output function f(x) = S tanh(x / S) with
the characterised saturation S (`saturation_mv`), so the model is a Wiener model. The
characterised pulse p(t) is the compressed response to an isolated bit, and the sum takes the
linear pulse q(t) = S atanh(p(t) / S), for which f(q) = p. With `saturation_mv none` f is the
identity and q = p. q(t) is held on 256 points a unit interval (0.244 ps), interpolated linearly,
and is zero outside its record. The sum and f are taken in single precision in the link, and f in
double precision in `agree`.

c(cos) is the change of the CTLE's idle output from code 64, the code at which the pulse response
is characterised, to the common code in force. It is interpolated linearly between the codes of
`ctle_offset.txt` and extended along the end segments beyond them.

The slicer s decides 1 when v(t_k) > threshold_s(u_s), with the threshold interpolated linearly in
the slicer's trim level u_s (0 to 127) between characterised levels and extended along the end
segments beyond them. The instant is

    t_k = rising edge of the slicer's clock + aperture_s + N(0, 1 ps)

with the normal deviate from a fixed seed (xoshiro256** with Box-Muller, portable across
compilers).

## Clocks

Each mux output is built from its characterised edge at each code, taken as that mux's own code
(the edge mux row of code k is the edge mux at code k). The delay of each code from its bench
phase (ph k crossing mid-swing at 105 ps + k x 7.8125 ps, as `benches/phases.sp` with
`start=100p` gives it) is kept, so the output edge of phase k pulse n is that phase's edge plus
the delay of code k.

Line j of a mux is enabled for the pulse of phase j that rises at t when the code presented to
the mux at t - 62.5 ps or at t - 187.5 ps was j. These are the first and second rising edges of
ph(j+8) before the pulse, since the enable is q1 or q2 of two flops on ph(j+8). The clkn side
passes ph(j+8) with the enable of the ph(j) pulse before it. Enabled pulses of adjacent phases
overlap and merge, and the merged rising edge is the earlier one. Therefore a step to a later
code reaches the output at the second synchroniser edge after the code changes (the old line
going off), and a step to an earlier code at the first (the new line coming on). Every pulse is
taken to be high for half a period. The early merged edge that the phase-mux bench measures in
the transistor tree is not modelled.

For each data period the model takes one clk_dp edge, the next clk_dn edge, the first clk_ep edge
after clk_dp and the first clk_en edge after clk_dn. An edge that lies more than a period after
its data clock belongs to the next period: it is used for this one, where that clock has no edge
of its own (a merged pulse, or the edge mux still at the data mux's code after reset), and kept
for the next, so that a clock cannot run a period ahead of the others for good. The edge samples of a period go into the
next period's places of `din`, as the retiming rank puts them.

## Timing assumptions

| Item | Value in the model |
|---|---|
| c2 edge | the clk_dp edge that opens each group of four data periods |
| din latency | the group sampled in c2 cycle m is taken by the logic at the c2 edge of cycle m + `din_cycles` (retiming rank and demuxes) |
| new code at the mux decoders | `code_delay_ps` after the c2 edge (clkdiv4, the logic's clock to output and the mux's predecode) |
| trims and common code | act on the next decisions after the c2 edge that changes them |
| reset | the clock runs with reset released until both reset synchronisers have risen, then rst_n falls, so every flop is cleared as in the lane and not left at Verilator's zero |
| boost | recorded only; the characterisation holds one boost code |
| register bus | APB on clk_word; STATUS is read whenever no other transfer waits, which takes 4 ns a read |

`din_cycles` and `code_delay_ps` come from `loop_latency.txt` in the characterisation folder,
which the lane and model benches write from the lane's own measurement at the corner and wire load
(`benches/lane/README.md`, section The last segment). Their sum over the loop equals the lane's
time from a sample's clock edge to the new code at the mux decoders. The model's synchronisers
take the code at the rise of the opposite phase with no setup time.

The logic must run at the boost code of the pulse response. When its boost after reset differs,
the model writes BOOST and starts a training from reset with CTRL.train, and a training that
ends at another boost fails.

The far end follows training: it idles while STATUS names offset calibration (and after reset
until the first training has left calibration) and sends its pattern (PRBS-7, PRBS-15 or random
payload) otherwise. A bench can drive it directly instead.

## Counting

The model knows what it sent. Each data sample lies at a position x in the sent stream (in bits,
from its sampling instant, the launch, the jitter of the far end and the time of the pulse's main
cursor). It is compared with the sent bit nearest to x, and a mismatch is an error. The alignment
of a sample is x minus its own count, rounded to a whole bit, and a slip is a change of the
alignment, taken when the offset lies more than 0.75 bit from it. A word is 32 data samples, and a
clean word has no error and no slip.

## Command

`build/bin/link COMMAND --char DIR [options]` prints its figures as `name = value` lines. Every
command exits with 1 and a message on stderr when a characterisation file is missing or garbled,
or when a run cannot finish (a training that does not reach ready within `--max-train-words`,
200000 by default, or a register transfer that does not complete). It exits with 2 and the usage
on a command line it does not take: an unknown command, an option the command does not list
(every such option is named), a missing required option, or a value that is not a number, out of
range or not one of the names the option takes.

| Command | Runs | Prints |
|---|---|---|
| `train` | reset with `auto_train` to ready, then 256 words | `boost_code`, `trim_d0` to `trim_e1` (levels 0 to 127 in force at the end), `cos_code` (common code in force at the end, 0 to 127), `data_code` (nearest the circular mean of `sel_data` over the 256 words), `edge_code`, `lock_time_ns` (release of reset to `rx_valid`), `training_words` |
| `lock` | one training at each arrival offset (0, 3.906 and 31.25 ps by default), then for every code: PHASE_MANUAL and `manual_phase`, the code reached, CTRL.retrain | `lock_starts`, `lock_failures`, `lock_ui_slowest` and one line a start |
| `track` | training with the far end at +300 ppm, then 10^6 data bits; the same at -300 ppm | `slips` (both runs), `bits_tracked` (the smaller run), `tracking_errors` |
| `jtol` | at each amplitude a training, then sinusoidal jitter at 20 MHz over 10^6 data bits (10^5 at least); doubling from 0.5 UIpp to the first failure, then bisection to 0.01 UIpp | `jtol_uipp_20mhz` (largest amplitude without error or slip), `jtol_bits_per_point`, `jtol_points` |
| `agree` | the CTLE waveform over the lane's bits and window, measured by `measure/eye.hpp`, and each data slicer's decisions there, without a training | a line naming the pattern, bits, jitter and seed, `model_eye_height_mv`, `model_eye_width_ui`, `model_sampling_margin_d0_ps`, `model_sampling_margin_d1_ps`, `model_sampling_margin_ps` (the worse), `model_errors` over `model_bits` |
| `offset` | `track` at +first, +first + step, ... up to the first failure (a slip, or a training that does not reach ready), 10^6 data bits each, then the same at negative offsets; 300 to 5000 ppm in steps of 100 by default | `offset_tracked_ppm_positive` and `_negative` (largest offset without a failure, not printed when the first offset fails), `offset_tracked_ppm` (the smaller), `offset_ended_untrained_positive` and `_negative`, `offset_lower_bound_positive` and `_negative` (no failure up to the last offset), `offset_errors_positive` and `_negative` (errors at the offsets tracked), `offset_bits_per_point` |
| `margin` | a training and 256 words, then the data code forced with PHASE_MANUAL and `manual_phase` to each code within `--reach` (8) of the trained one, 10^6 data bits each, with loss-of-lock detection off | one line a code, `margin_trained_code`, `margin_errors_at_trained`, `margin_clean_codes_early` and `_late` (codes without an error on each side, counted outward), `margin_bits_per_point` |
| `bench` | `train`, `lock`, `track` and `jtol` in turn, with `--track-bits` and `--jtol-bits` for their bit counts | all of the above |
| `speed` | a training, then 2 x 10^6 data bits | `bits_per_second`, a benchmark of one core |

A start of `lock` has locked when 64 clean words in a row end within 10^4 UI of the retrain write.
The starts are compared against the sent bits, not read from the logic's PRBS checker.

`agree` takes `--data-code`, `--trims` (levels of d0, d1, e0 and e1), `--cos` (the common code),
`--launch-ps` (the lane's far end begins bit 0 of its idle stretch at 0 ps), `--idle 32`,
`--bits 160`, `--start-ps 2500` and `--stop-ps 11500`, which match `benches/lane/run.sh`. Its far
end is `--pattern` prbs7 (seed 0x7f, the default) or prbs15 (seed 0x7fff), as `prbs_pwl` writes
them for the lane, with the idle stretch taken from the end of the previous period. Its sampling
margin is measured from the data slicer's clock edge at the data code plus its aperture, against
the open interval of the eye at its mid level. `--jitter-ps` (0 by default, because the lane has
no noise) moves each decision instant by a normal deviate from `--seed` (1), as the link does. It
enters `model_errors` only, since the eye and the margins are those of the waveform and of the
mean instant. `--fold FILE` writes the waveform folded at two unit intervals, one
`trace phase_ps mV` line a point.

`train` also prints the provenance line of its run and `kp` and `ki` as LOOP reads back at the
end. `train --trace FILE` writes one line a word from reset to the end of the settling words:
time in ns, the state STATUS last named, sel_data, the four trim levels and the common code, as
they stand at the word's clk_word edge. `margin --data FILE` writes one line a code: the step from the trained code, the
code, the offset of the d0 clock edge from the trained code's in the clock characterisation (ps),
errors and data bits. Both files begin with the provenance line (characterisation, corner, pattern,
jitter, seed, kp, ki).

Every command but `agree` also takes `--pattern` (prbs7, prbs15 or random), `--jitter-ps` (rms,
1), `--seed` (of the random jitter, 1), `--max-train-words`, and `--kp` and `--ki` (0 to 3). The
usage lists each command's own options, and `tests/test_model_cli.sh` checks that every command
takes exactly the options listed for it.
When `--kp` or `--ki` is given, every training from reset writes LOOP with both fields, before the
reset is released, as software would. The write delays the STATUS polls behind it, and with them
the far end's start, by one transfer, so the training takes 4 ns longer than without it at the
same setting.

## Files

| File | Contents |
|---|---|
| `characterisation.hpp` | readers of the five files, the threshold and common offset interpolation, the compression and the linear pulse |
| `line.hpp` | far-end patterns, pulse table, v(t), the portable random source |
| `clocks.hpp` | code history, phase-mux outputs, the four sampling clocks |
| `din.hpp` | the order of the decisions in `din` |
| `slips.hpp` | alignment and slip count |
| `link.hpp`, `link.cpp` | the link around `Vrx_core`, register bus, counts |
| `procedures.hpp`, `procedures.cpp` | training, lock sweep, tracking, jitter tolerance |
| `agreement.hpp` | the lane's bit sequence, the model's eye, sampling margin and decisions |
| `search.hpp` | the stepped search of the offset command, codes on the ring and wrapped edge times |
| `link_main.cpp` | the command |
| `gain_table.py` | the tracking-gain table from the runs of `make model-gains` |
| `plot_margin.py`, `plot_training.py` | `doc/plots/model_bathtub.png` and `doc/plots/training_trace.png` from the files of `margin --data` and `train --trace` |

`make` builds `build/bin/link` after verilating `rtl/` into `build/model/verilated`. The unit tests
`tests/test_model_*.cpp` and `tests/test_model_cli.sh` run in `make test`. `make model-speed`
prints the speed on the logic bench's characterisation.

`make model-gains` runs `train`, `lock`, `offset` and `jtol` at each of the 16 kp and ki settings on
the logic bench's characterisation, or on the folder that `GAIN_CHAR` names, into
`build/model-gains/CORNER/`, and writes `table.rst` there with `gain_table.py`. `doc/model_gains.rst`
is its output at typical, and `doc/model_gains_ss_0p665v_125c.rst` its output on the
characterisation of one model bench run at ss_0p665v_125c with single wires. `make model-plots` runs `margin` and `train --trace` at typical into
`tests/cases/plots/` and draws the two plots from them.

`make model-agree-prbs15` compares the model with the transistor lane on PRBS-15 at `CORNER`,
with single wires unless `WSCALE` names another load, outside the sign-off run. It runs the lane
bench through `signoff sim` with `LANE_PATTERN=prbs15`, so the bench writes the far end with
`prbs_pwl --pattern prbs15`, compares `din` with PRBS-15 and runs `agree --pattern prbs15` over the
same bits and window. `LANE_BITS` and `LANE_STOP` are set for `AGREE_BITS` (256) compared bits
after the 2 ns of settling, and the lane's last segment takes the window's last 5.5 ns. The target
prints the bench's bit compare, both eyes and `eye_height_error_pct` and
`sampling_margin_error_pct`, and fails when one of them is missing, when the bench stopped, or when
a row that the run printed was not met and is neither on the pending list nor a stretch row. The first 256 bits after the seed hold runs of 14, 13, 12, 11 and 10
zeros, one of 13 ones, and 81 ones in all, so the eye code splits the traces between their two
groups rather than at the mean (`measure/eye.hpp`). At tt_0p70v_25c with single wires (commit
773b120) the target passed with 0 errors in 256 bits and the model within 1.74 % (eye height) and
5.91 % (sampling margin) of the lane (datasheet, section Model against transistors).
