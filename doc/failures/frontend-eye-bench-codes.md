# Eye bench applied boost code 0 to every run

The first full run of the eye bench reported the same eye height and width for all eight boost codes. The `.save` list held the outputs and pads but not `vdd`, so the supply read after the operating point was empty and the boost bits were computed as nothing. A `destroy all` at the end of each pass also removed the plot that the next pass wrote its bits into. ngspice printed errors for both but still ran every transient with the bits at 0.

The deck now saves `vdd` and keeps its plots, and it echoes the boost code that the bit sources actually held during each run. The table checks that code before it measures the eye, so a run with the wrong bits fails instead of giving a figure.
