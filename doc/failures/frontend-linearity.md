# More tail current reduced the linear output at high boost

At code 7 the front end's DC gain is about 0.5, so a 300 mVppd output needs about 600 mVppd at the first stage's input, and that stage compresses first. Raising the stage current from 1.2 to 1.6 mA with the load resistor scaled to keep the output common mode lowered the output at 1 dB compression at typical from 311 to 241 mVppd. The extra current lowered gm over current in the input pair and so the DC gain, while the full-steer output range stays set by the load drop, which the slicer common-mode window fixes.

The current was put back near 1.35 mA and the tails were widened from 96 to 192 fins, which keeps them saturated on the large negative swings of the source nodes. This gave 319 mVppd at typical and 326 mVppd at the cold slow corner. At ss_0p665v_125c codes 6 and 7 still compress at 278 and 260 mVppd, which is below the 300 mVppd budget and is left open.

A DC sweep of each stage against its own input at ss_0p665v_125c then showed that the second stage, not the first, set the limit. At code 7 the first stage stayed within 1 dB up to 436 mVppd at its output, and the second stage compressed at 302 mVppd. Its input pair ran out of drain headroom, because its input common mode (the first stage's output, 0.511 V) sat as high as its output common mode. Raising the interstage common mode with a smaller first-stage load made the compression worse (243 mVppd with 220 ohm). Lowering it, with a larger first-stage load, more first-stage current and the termination tap lowered to 0.70 VDD, gave 300 mVppd, and more first-stage degeneration restored the boost that the larger load took away. The attempts and their figures are listed in the front-end bench README.
