# flow: no tree for the word clock

The first flow run placed the generated clock clk_word on the output of the inverter that synthesis
puts behind the divider's register (the flip-flop has only a QN output). Clock tree synthesis then
stopped with a segmentation fault in its characterisation step. The same placed design and
constraints built both trees in a session of their own, so the crash comes from the stock script's
`repair_clock_inverters`, which clones clock inverters next to their loads before the trees are
built and leaves the generated clock on an inverter that no longer drives the clock.

A buffer inserted behind the inverter as the clock's root avoided the crash, but the tree builder
skipped the net with CTS-0105, because a buffer already drives it, so the 900 registers of the word
domain hung on one BUFx4. An and2 cell with both inputs on the inverter's output as the root was
skipped the same way, because the placer's port buffer for the clk_word output hung on its net.

The floorplan now inserts that and2 cell (`clk_word_root`) as dont-touch, which keeps the port
buffer off its net, and the constraints place clk_word on its output. The inverter then drives only
that gate, and the tree builder builds a tree for each clock (945 sinks behind `clk_word_root`).
