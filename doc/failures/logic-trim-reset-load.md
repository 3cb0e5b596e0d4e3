# logic: trims reset from the calibration result

The first ``rx_core`` reset the trim output register to the calibration result, which is itself a
register and not a constant. Yosys mapped the 24 trim flops to flops with an asynchronous load of a
variable value, which the kit's flops do not have.

The trim register now resets to the code of level 32 (+0), the same value that the calibration
result resets to, and ``rtl-synth`` fails when a latch or any warning is left.
