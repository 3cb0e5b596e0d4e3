# model: logic outputs at zero through reset

The link model held rst_n low from the first evaluation of the Verilated ``rx_core``. Verilator
starts every flop at 0, so the reset synchronisers never fell and no asynchronous clear ran. The
c2 flops were cleared on their first clock edges, but clk_word is held during reset, so the word
domain kept its zeros until the first clk_word edge after the release. Through reset the model
therefore read boost 0 and every trim and the common code at 0, where the lane has boost 6 and 64.

Because the boost did not match the pulse characterisation's, every training from reset wrote
BOOST and CTRL.train, two transfers the logic did not need. On the committed typical
characterisation this added 8 ns to ``lock_time_ns`` (1114.0 against 1106.0 ns, 557 against 553
training words). With offset-binary levels the training trace also showed level 0 during reset.

The model now runs the clock with reset released until both synchronisers have risen and then
lowers rst_n, so the fall clears every flop as in the lane. The trace reads 64 from its first word.
