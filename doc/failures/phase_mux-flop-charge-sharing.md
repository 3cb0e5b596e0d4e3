# phase_mux: flop output drooped during precharge

The same debugging run showed q1, the first flop's output, falling from 0.66 to 0.43 V during every
low half of phb while it should hold a one. The output stage had the y-gated nmos next to q1 and
the clock nmos below it. When y precharged, the upper device turned on and shared q1's charge with
the node between the two, which the clock device had left at ground.

Both flops of a line now have the clock device next to the output, so the node below it is cut off
from q1 while y precharges.
