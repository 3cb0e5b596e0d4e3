# PRBS-15 comparison reported as failed on rows it does not measure

`make model-agree-prbs15 CORNER=tt_0p70v_25c` at commit 5b665b8 ran the lane bench to its end
with every figure of the comparison (0 errors in 256 bits, model agreement 1.58 % and 6.15 %) and
every row that the run measures met, and still exited with an error. The target passed on the
exit status of `signoff sim`, which is 1 whenever a row gives no value, and the lane bench does not
print the figures of the multiphase loop and the package channel yet (`mpll_lane_prbs7`,
`package_prbs7`, `energy_with_clocking` and their companions).

The target now ignores that status and judges the run itself. Every figure of the comparison must
be in the run's log, and every row that `signoff sim` printed must be met, on the pending list
(`signoff/pending`) or a stretch row, which gates nothing; a bench that stopped fails.
`judge_rows` in `benches/lane/lib.sh` does the judging, and `tests/test_judge_rows.sh` checks it
on rows met, pending, stretch and not met, in both orders, and on a stopped bench, an empty output
and missing files.
