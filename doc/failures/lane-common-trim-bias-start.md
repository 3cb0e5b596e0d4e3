# Lane started with the common trim unbiased

With the common trim whose bias lines are decoupled (1 pF on each, fed through 27 kohm), the lane
at tt_0p70v_25c with doubled wires (seed 1, boost 6, common code 61) gave a CTLE eye of 350.9 mV
against 299.9 mV on the model, 14.5 % apart, where the same bench on the earlier common trim had
agreed within 1.6 %. The characterisation's pulse peak had fallen from 206.9 to 187.0 mV with the
new trim, at code 64 and at code 61 alike (187.3 mV), while the lane's eye had risen from 335.3 mV.

The lane runs from `uic`, with only the pads set to their level at the operating point of the
pulse run. The bias lines of the common trim then start at zero and charge with a time constant
near 27 ns, so through the whole 10 ns run the trim's legs carried no current: the common code did
nothing, and the CTLE outputs missed the trim's load, which the pulse run, started from its
operating point, had.

Fix: the pulse run prints every node at its operating point (`frontend_op.txt`), and the lane deck
sets every node of the front end and the CTLE outputs to it with `.ic` lines. With those lines
alone the lane at single wires still gave 361.3 mV against 309.1 mV on the model (14.5 %), and its
CTLE common mode over the compared window was 0.501 V against 0.565 V in the pulse run. With
`uic` ngspice takes a capacitor's starting voltage from the `.ic` levels of both its nodes, and
vdd, which had none, counted as zero, so the push bias line, decoupled to vdd, started 0.7 V too
high and kept the push legs off. The lane deck therefore sets vdd in its `.ic` lines as well, and
a 100 ps run of the lane then came within 1 mV of the pulse run's common mode and 1.6 mV of its idle level within
90 ps. The residual check and the characterisation start from operating points of their own and
were not affected.
