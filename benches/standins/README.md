# Behavioural stand-ins

Each file holds a behavioural stand-in with the ports of the cell of the same name. They closed
the lane before the transistor blocks existed and let one block at a time be swapped in:
`make lane STANDINS="slicer demux14"` runs the lane with those cells taken from here and the rest
from `circuits/`. They are never part of the IP and never part of a sign-off run. The digital
stand-ins use XSPICE models with explicit picosecond delays, because the defaults are 1 ns, and
their levels assume the typical supply of 0.70 V.
