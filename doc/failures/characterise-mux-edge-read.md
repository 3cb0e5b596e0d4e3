# Mux output edges read too close to a select change

The first mux deck held each code for 500 ps and read the output edge up to 100 ps after the next
select change. At some codes the first edge of the new line alone came only after the next change,
because the old line goes off after three edges of its synchroniser clock. Reading the last edge
30 ps or more before the change with codes held for 625 ps missed the new line's edge at
ss_0p665v_125c with doubled wires, where it came 0.3 ps inside that guard, and the edges that were
read differed by up to 0.5 ps at typical from later edges of the same code. The select edges move
output edges that are on their way through the tree: 2 ps for the edge 30 ps before a change at
the slow corner, 0.7 ps for one 13 ps after a change at typical, while edges of one code from 30
to 300 ps after a change agreed within 0.02 ps.

Each code is now held for 625 ps and read as the first edge from 30 to 190 ps after the next
change, before the next code's line can come on. The edge must lie 2 to 20 ps later than the last
code's, which an edge of the old line or of the or of both lines cannot.
