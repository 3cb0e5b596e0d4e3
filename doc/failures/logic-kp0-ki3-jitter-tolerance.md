# Jitter tolerance below 0.3 UIpp at kp 0, ki 3

With LOOP at kp 0 and ki 3, the link model tolerated 0.28 UIpp of sinusoidal jitter at 20 MHz at
ss_0p665v_125c, below the 0.3 UIpp that the specification asks of the reset setting. The run was
`make model-gains` on the characterisation of one model bench run at that corner with single
wires, 1 ps rms random jitter at each slicer, seed 1, 10^6 data bits a point. The same setting gave
0.35 UIpp at typical on the logic bench's characterisation, and every other setting gave 0.40 UIpp
or more at both corners. A second seed (2) at ss_0p665v_125c gave 0.29 UIpp at kp 0, ki 3 and
0.46 UIpp at the reset setting, so the shortfall is not the noise of one seed.

The likely cause is the loop's damping. kp 0 gives the smallest proportional step (1/64 code an
update) and ki 3 the largest integral step (8 frequency units a decision), so the second-order loop
sits close to its stability limit, and its jitter transfer should peak near the loop bandwidth.
The peaking has not been measured. The same setting has the slowest lock of every setting at both
corners (4256 UI at typical, 5535 UI at ss_0p665v_125c).

The reset setting (kp 1, ki 1) meets the row, and the logic chapter already marks kp 0 with ki 3 as
a setting not to be used. The fix is to keep it out of use. A logic change that refused the
setting, or limited ki to kp + 2, would remove it, and has not been made.
