# More tail current reduced the linear output at high boost

At code 7 the front end's DC gain is about 0.5, so a 300 mVppd output needs about 600 mVppd at the first stage's input, and that stage compresses first. Raising the stage current from 1.2 to 1.6 mA with the load resistor scaled to keep the output common mode lowered the output at 1 dB compression at typical from 311 to 241 mVppd. The extra current lowered gm over current in the input pair and so the DC gain, while the full-steer output range stays set by the load drop, which the slicer common-mode window fixes.

The current was put back near 1.35 mA and the tails were widened from 96 to 192 fins, which keeps them saturated on the large negative swings of the source nodes. This gave 319 mVppd at typical and 326 mVppd at the cold slow corner. At ss_0p665v_125c codes 6 and 7 still compress at 278 and 260 mVppd, which is below the 300 mVppd budget and is left open.
