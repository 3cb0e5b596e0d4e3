# Bench phases came out in reverse order

The bench phase source was changed from pulse sources to clipped sines, whose phase k was written
as `sin({2*pi*8e9}*(time - {start + k*7.8125p + 5p}))` inside the subcircuit. Every phase then
came out 7.8 ps earlier than the one before it, and the phase-mux bench reported all 32 steps as
misordered.

ngspice pasted the brace expression into the B-source line as text without parentheses, so the
line read `time - start + k*7.8125p + 5p`. The delay is now a number in parentheses behind the
parameter, `(time - ({start} + 28.4375p))`, and a run of the source alone put every phase at
its stated instant.
