# logic: acquisition passed on a lock from before the retraining

A retraining from the ready state resynchronises the PRBS checker on entry to acquisition, but the
resynchronisation takes effect one word later. In that first word the checker still reported the
lock of the old alignment, so the sequencer left acquisition at once and spent the PRBS check
waiting for the checker to lock again.

Acquisition now ignores the checker while its resynchronisation is pending. The unit bench
``retrain_command_keeps_the_trims`` reads acquisition after a retraining.
