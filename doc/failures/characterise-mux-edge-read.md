# Mux output edges read too close to a select change

The first mux deck held each code for 500 ps and read the output edge up to 100 ps after the next
select change. The edge of clk_en 13 ps after a change came 0.7 ps early, moved by the select
edges, and at some codes the first edge of the new line alone came only after the next change,
because the old line goes off after three edges of its synchroniser clock.

Each code is now held for 625 ps, the edge is read 30 ps before the next change, and it must lie
2 to 20 ps later than the last code's, which an edge of the old line or of the or of both lines
cannot. Code 0 is held for 1 ns after a start without an operating point, and two of its edges
must lie a period apart.
