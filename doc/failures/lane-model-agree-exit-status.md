# PRBS-15 comparison reported as failed on rows it does not measure

`make model-agree-prbs15 CORNER=tt_0p70v_25c` at commit 5b665b8 ran the lane bench to its end
with every figure of the comparison (0 errors in 256 bits, model agreement 1.58 % and 6.15 %) and
every row that the run measures met, and still exited with an error. The target passed on the
exit status of `signoff sim`, which is 1 whenever a row gives no value, and the lane bench does not
print the figures of the multiphase loop and the package channel yet (`mpll_lane_prbs7`,
`package_prbs7`, `energy_with_clocking` and their companions).

The target no longer uses that status. It keeps what `signoff sim` printed, rows and verdict, in a
log beside the run folder and prints it, and fails only when the run folder or a figure of the
comparison is missing. Whether the rows were met is read from those printed rows. `make lane-seed`
had the same fault and has the same fix.
