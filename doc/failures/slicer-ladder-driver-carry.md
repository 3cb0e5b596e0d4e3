# Slicer trim step lost at the major carry of the n ladder

The n ladder takes the complement of the level from inverters on the code pins. With 1-fin inverters
on 100 kohm legs, the flip rose by 0.08 mV from level 63 to level 64 at ss_0p665v_m40c, where every
other step lowers it by about 1.1 mV (trim bench, levels 0, 63, 64 and 127, single wires), so the
trim was not monotonic. An inverter's on resistance, a few kohm and different for its two devices,
adds to its leg. At the carry of bit 6 the n ladder swaps its largest weight for all the others, so
an error of a few percent of a leg there is worth about two levels, more than the p ladder's step.

The error of a leg weighs by its bit, so the inverters are sized by weight: 12 fins for bit 6, 6 for
bit 5, 3 for bit 4 and 1 for the rest, which by estimate holds each carry's error near a quarter of
a level. The step between 63 and 64 then came out at 1.27 mV at ss_0p665v_m40c with the 12-fin pair
of that attempt. With the final trim the steps at the carries of bits 4, 5 and 6 are 1.48 to 1.80
mV at typical, as are the others (trim bench, single wires). The p ladder is driven by the logic's
own outputs, which the benches model as 100 ohm.
