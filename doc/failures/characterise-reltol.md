# Slicer flips that move with the integration

At the default reltol of 1e-3 the flip of e0 at code 0 on the same ramp came out at 39.4 mV with a
continuous source and 42.0 mV with the input stepped a millivolt a period. At reltol 1e-4 the two
gave 40.4 and 41.0 mV, and at 3e-4 the stepped ramp gave 41.0 mV again. The latch resolves a few
millivolts, and the relative tolerance on nodes near 0.5 V is of that order.

The threshold, aperture and residual decks run at reltol 3e-4, which costs about 1.3 times the
time of 1e-3. Between step limits of 5 and 4 ps at 3e-4 the flips still moved by up to 2.5 mV at
levels 16 to 47 and 6.5 mV at levels 0 and 63, which the characterisation states as its
uncertainty. The aperture moved by 0.9 ps between step limits of 4 and 1 ps and by 0.02 ps between
1 and 0.5 ps, so the aperture run takes 1 ps. The lane itself still runs at reltol 1e-3 and a 5 ps
limit, where its slicers carry errors of this size.
