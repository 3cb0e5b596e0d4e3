# Phase-mux bench: merged clkn pulses counted as settled

With the two-flop line the stepping bench first used a 413 ps dwell and counted edges as settled
from 375 ps after each select change. At ss_0p665v_125c with doubled wires it reported a worst
duty cycle of 60.3 %, while the typical high time was 62.9 ps. The longest pulses, 75 to 76 ps,
were the merged pulses of a step on clkn, which rose 356 to 391 ps after the select change,
because the clkn enable follows the clkp enable by half a period.

The dwell is now 458 ps and the settling time 430 ps, and the same run gave 50.45 %.
