* phase_mux16: 16:1 phase select with a synchronised one-hot select and matched and-or trees

.subckt phase_mux16_flop d clk q vdd vss

* input stage, x = not d while clk is low
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum, the flop is clocked continuously
Np2 x clk x1 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn1 x d vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum

* precharged stage, y evaluates to d on the rising edge
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ precharge has the whole low half
Nn2 y x x2 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn3 x2 clk vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum

* Output stage, q = not d after the rising edge, held while clk is low. The clock device sits
* next to q, so the precharge of y cannot share q's charge with the stack node.
Np4 q y vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum, light local load
Nn4 q clk x3 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn5 x3 y vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum

* local nets
Cx1 x1 vss {0.15f*wscale*cscale}
Cx x vss {0.15f*wscale*cscale}
Cy y vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cq q vss {0.15f*wscale*cscale}
.ends phase_mux16_flop

* one select line: its synchroniser, its enables and its two first-level gates
.subckt phase_mux16_line lo hi ph phb np nn vdd vss

* first flop with the final decode gate in its input stage, x = lo nand hi while phb is low
Np11 x7 lo vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum, samples a static select
Np12 x7 hi vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Np13 x phb x7 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn11 x lo x8 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn12 x8 hi vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Np14 y phb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ precharges the wider output stage
Nn13 y x x9 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ q1b within a third of a period, see below
Nn14 x9 phb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as n13
Np15 q1b y vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ q1b drives two nands and the second flop
Nn16 q1b phb x10 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ clock next to q1b, no charge sharing during precharge
Nn15 x10 y vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as n16

* second flop on the rising edge of phb, so every output changes while ph is low
xf2 q1b phb q2 vdd vss phase_mux16_flop
Np1 q2b q2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum, changes only on the off edge
Nn1 q2b q2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum

* The enable is q1 or q2, on after one edge and off after two. A new line is therefore on a
* period before the old one goes off, and the output is the or of two adjacent phases for that
* period. The off edge passes both flops. A late on edge of a metastable first flop only widens the
* merged pulse, because the old line stays on for the whole next period. The on edge passes the
* first flop and this nand only, since it must arrive within half a period of phb at the slow corners.
Np2 en q2b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ one gate load within half a period of phb
Np3 en q1b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as p2
Nn2 en q2b x1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as p2
Nn3 x1 q1b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as p2

* The clkn gate passes phb, so its enable may change only while phb is low. A clocked nand,
* transparent while ph is high, repeats the enable then and holds it through the high half of phb.
* Its inputs move a flop delay after phb rises, when ph has already fallen and the gate is opaque.
Np4 x2 phb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ clock device away from the held node
Np5 enl q2b x2 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum, half a period to settle
Np6 enl q1b x2 vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn4 enl q2b x3 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn5 x3 q1b x4 vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ minimum
Nn6 x4 ph vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ clock device away from the held node

* first level of the and-or trees, the phase on the device next to the output, as wide for the
* same reason as the trees below
Np7 np ph vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ sets the falling edge, matched with p9
Np8 np en vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ same as p7
Nn7 np ph x5 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ stack of two, drives one tree input
Nn8 x5 en vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ same as n7
Np9 nn phb vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ matched with p7
Np10 nn enl vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ matched with p8
Nn9 nn phb x6 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ matched with n7
Nn10 x6 enl vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ matched with n8

* local nets
Cx7 x7 vss {0.15f*wscale*cscale}
Cx8 x8 vss {0.15f*wscale*cscale}
Cx x vss {0.15f*wscale*cscale}
Cy y vss {0.15f*wscale*cscale}
Cx9 x9 vss {0.15f*wscale*cscale}
Cx10 x10 vss {0.15f*wscale*cscale}
Cq1b q1b vss {0.15f*wscale*cscale}
Cq2 q2 vss {0.15f*wscale*cscale}
Cq2b q2b vss {0.15f*wscale*cscale}
Cen en vss {0.15f*wscale*cscale}
Cx1 x1 vss {0.15f*wscale*cscale}
Cx2 x2 vss {0.15f*wscale*cscale}
Cx3 x3 vss {0.15f*wscale*cscale}
Cx4 x4 vss {0.15f*wscale*cscale}
Cenl enl vss {0.15f*wscale*cscale}
Cx5 x5 vss {0.15f*wscale*cscale}
Cx6 x6 vss {0.15f*wscale*cscale}
.ends phase_mux16_line

* And-or tree of one output with its buffer. Every instance carries its own threshold mismatch
* whatever its width, and a shift of 10 mV moves a slow edge the most, so the gates are three
* times the width their logic needs. The 0.36 fF of local wire on each node at ss_0p665v_125c with
* doubled wires then weighs less in each stage delay, and the mux is about 27 ps faster there.
.subckt phase_mux16_tree l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 clk vdd vss

* nand2 pairs, high while either selected phase is high
Npa0a a0 l0 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa0b a0 l1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna0a a0 l0 a0x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna0b a0x l1 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna0c a0 l1 a0y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna0d a0y l0 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa1a a1 l2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa1b a1 l3 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna1a a1 l2 a1x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna1b a1x l3 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna1c a1 l3 a1y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna1d a1y l2 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa2a a2 l4 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa2b a2 l5 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna2a a2 l4 a2x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna2b a2x l5 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna2c a2 l5 a2y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna2d a2y l4 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa3a a3 l6 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa3b a3 l7 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna3a a3 l6 a3x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna3b a3x l7 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna3c a3 l7 a3y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna3d a3y l6 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa4a a4 l8 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa4b a4 l9 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna4a a4 l8 a4x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna4b a4x l9 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna4c a4 l9 a4y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna4d a4y l8 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa5a a5 l10 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa5b a5 l11 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna5a a5 l10 a5x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna5b a5x l11 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna5c a5 l11 a5y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna5d a5y l10 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa6a a6 l12 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa6b a6 l13 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna6a a6 l12 a6x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna6b a6x l13 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna6c a6 l13 a6y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna6d a6y l12 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Npa7a a7 l14 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Npa7b a7 l15 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls up
Nna7a a7 l14 a7x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna7b a7x l15 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna7c a7 l15 a7y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs
Nna7d a7y l14 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ split stack, alike for both inputs

* nor2 of pairs, low while a selected phase is high
Npb0a b0x a0 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb0b b0 a1 b0x vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb0c b0y a1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb0d b0 a0 b0y vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnb0a b0 a0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Nnb0b b0 a1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Npb1a b1x a2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb1b b1 a3 b1x vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb1c b1y a3 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb1d b1 a2 b1y vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnb1a b1 a2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Nnb1b b1 a3 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Npb2a b2x a4 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb2b b2 a5 b2x vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb2c b2y a5 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb2d b2 a4 b2y vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnb2a b2 a4 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Nnb2b b2 a5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Npb3a b3x a6 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb3b b3 a7 b3x vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb3c b3y a7 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npb3d b3 a6 b3y vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnb3a b3 a6 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down
Nnb3b b3 a7 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ single device pulls down

* nand2 of quads
Npc0a c0 b0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls up
Npc0b c0 b1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls up
Nnc0a c0 b0 c0x vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc0b c0x b1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc0c c0 b1 c0y vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc0d c0y b0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Npc1a c1 b2 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls up
Npc1b c1 b3 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls up
Nnc1a c1 b2 c1x vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc1b c1x b3 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc1c c1 b3 c1y vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs
Nnc1d c1y b2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ split stack, alike for both inputs

* final nor2
Npda dx c0 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ split stack, drives the buffer
Npdb d c1 dx vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ split stack, drives the buffer
Npdc dy c1 vdd vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ split stack, drives the buffer
Npdd d c0 dy vdd pmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ split stack, drives the buffer
Nnda d c0 vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls down
Nndb d c1 vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ single device pulls down
* Three inverters drive clk into a slicer, a clock buffer, their wire and the cross-coupled pair,
* so the edges stay near 15 ps at ss_0p665v_125c with doubled wires. The nmos of f and the pmos of
* clk are wide to return the high time that the tree loses at that corner.
Np60 e d vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ drives the widened f
Nn60 e d vss vss nmos_lvt l=20n nfin=9 asej=8.262e-15 adej=8.262e-15 psej=5.540e-07 pdej=5.540e-07 $ drives the widened f
Np61 f e vdd vdd pmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.040e-06 pdej=1.040e-06 $ sets the falling clk edge
Nn61 f e vss vss nmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.040e-06 pdej=1.040e-06 $ wide, speeds the rising clk edge
Np62 clk f vdd vdd pmos_lvt l=20n nfin=39 asej=3.580e-14 adej=3.580e-14 psej=2.174e-06 pdej=2.174e-06 $ wide, speeds the rising clk edge
Nn62 clk f vss vss nmos_lvt l=20n nfin=27 asej=2.479e-14 adej=2.479e-14 psej=1.526e-06 pdej=1.526e-06 $ full swing into 20 fF and the pair at the slow hot corner

* local nets
Ca0 a0 vss {0.15f*wscale*cscale}
Ca0x a0x vss {0.15f*wscale*cscale}
Ca0y a0y vss {0.15f*wscale*cscale}
Ca1 a1 vss {0.15f*wscale*cscale}
Ca1x a1x vss {0.15f*wscale*cscale}
Ca1y a1y vss {0.15f*wscale*cscale}
Ca2 a2 vss {0.15f*wscale*cscale}
Ca2x a2x vss {0.15f*wscale*cscale}
Ca2y a2y vss {0.15f*wscale*cscale}
Ca3 a3 vss {0.15f*wscale*cscale}
Ca3x a3x vss {0.15f*wscale*cscale}
Ca3y a3y vss {0.15f*wscale*cscale}
Ca4 a4 vss {0.15f*wscale*cscale}
Ca4x a4x vss {0.15f*wscale*cscale}
Ca4y a4y vss {0.15f*wscale*cscale}
Ca5 a5 vss {0.15f*wscale*cscale}
Ca5x a5x vss {0.15f*wscale*cscale}
Ca5y a5y vss {0.15f*wscale*cscale}
Ca6 a6 vss {0.15f*wscale*cscale}
Ca6x a6x vss {0.15f*wscale*cscale}
Ca6y a6y vss {0.15f*wscale*cscale}
Ca7 a7 vss {0.15f*wscale*cscale}
Ca7x a7x vss {0.15f*wscale*cscale}
Ca7y a7y vss {0.15f*wscale*cscale}
Cb0 b0 vss {0.15f*wscale*cscale}
Cb0x b0x vss {0.15f*wscale*cscale}
Cb0y b0y vss {0.15f*wscale*cscale}
Cb1 b1 vss {0.15f*wscale*cscale}
Cb1x b1x vss {0.15f*wscale*cscale}
Cb1y b1y vss {0.15f*wscale*cscale}
Cb2 b2 vss {0.15f*wscale*cscale}
Cb2x b2x vss {0.15f*wscale*cscale}
Cb2y b2y vss {0.15f*wscale*cscale}
Cb3 b3 vss {0.15f*wscale*cscale}
Cb3x b3x vss {0.15f*wscale*cscale}
Cb3y b3y vss {0.15f*wscale*cscale}
Cc0 c0 vss {0.15f*wscale*cscale}
Cc0x c0x vss {0.15f*wscale*cscale}
Cc0y c0y vss {0.15f*wscale*cscale}
Cc1 c1 vss {0.15f*wscale*cscale}
Cc1x c1x vss {0.15f*wscale*cscale}
Cc1y c1y vss {0.15f*wscale*cscale}
Cd d vss {0.15f*wscale*cscale}
Cdx dx vss {0.15f*wscale*cscale}
Cdy dy vss {0.15f*wscale*cscale}
Ce e vss {0.15f*wscale*cscale}
Cf f vss {0.15f*wscale*cscale}
.ends phase_mux16_tree

.subckt phase_mux16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 s0 s1 s2 s3 clkp clkn vdd vss

* select complements
Np0 sb0 s0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Nn0 sb0 s0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Np1 sb1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Nn1 sb1 s1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Np2 sb2 s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Nn2 sb2 s2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Np3 sb3 s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them
Nn3 sb3 s3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two predecode gates, sized with them

* predecode of s1 s0 and of s3 s2, active high
Nplo0a lo0x s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nplo0b lo0 s0 lo0x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnlo0a lo0 s1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnlo0b lo0 s0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nplo1a lo1x s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nplo1b lo1 sb0 lo1x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnlo1a lo1 s1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnlo1b lo1 sb0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nplo2a lo2x sb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nplo2b lo2 s0 lo2x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnlo2a lo2 sb1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnlo2b lo2 s0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nplo3a lo3x sb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nplo3b lo3 sb0 lo3x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnlo3a lo3 sb1 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnlo3b lo3 sb0 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nphi0a hi0x s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nphi0b hi0 s2 hi0x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnhi0a hi0 s3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnhi0b hi0 s2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nphi1a hi1x s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nphi1b hi1 sb2 hi1x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnhi1a hi1 s3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnhi1b hi1 sb2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nphi2a hi2x sb3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nphi2b hi2 s2 hi2x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnhi2a hi2 sb3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnhi2b hi2 s2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nphi3a hi3x sb3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ series pair, four decode inputs within a fifth of a period
Nphi3b hi3 sb2 hi3x vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the pair above
Nnhi3a hi3 sb3 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down
Nnhi3b hi3 sb2 vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ single device pulls down

* lines, line j decodes the gray code of j and gates ph(j) onto clkp and ph(j+8) onto clkn
xline0 lo0 hi0 ph0 ph8 np0 nn0 vdd vss phase_mux16_line
xline1 lo1 hi0 ph1 ph9 np1 nn1 vdd vss phase_mux16_line
xline2 lo3 hi0 ph2 ph10 np2 nn2 vdd vss phase_mux16_line
xline3 lo2 hi0 ph3 ph11 np3 nn3 vdd vss phase_mux16_line
xline4 lo2 hi1 ph4 ph12 np4 nn4 vdd vss phase_mux16_line
xline5 lo3 hi1 ph5 ph13 np5 nn5 vdd vss phase_mux16_line
xline6 lo1 hi1 ph6 ph14 np6 nn6 vdd vss phase_mux16_line
xline7 lo0 hi1 ph7 ph15 np7 nn7 vdd vss phase_mux16_line
xline8 lo0 hi3 ph8 ph0 np8 nn8 vdd vss phase_mux16_line
xline9 lo1 hi3 ph9 ph1 np9 nn9 vdd vss phase_mux16_line
xline10 lo3 hi3 ph10 ph2 np10 nn10 vdd vss phase_mux16_line
xline11 lo2 hi3 ph11 ph3 np11 nn11 vdd vss phase_mux16_line
xline12 lo2 hi2 ph12 ph4 np12 nn12 vdd vss phase_mux16_line
xline13 lo3 hi2 ph13 ph5 np13 nn13 vdd vss phase_mux16_line
xline14 lo1 hi2 ph14 ph6 np14 nn14 vdd vss phase_mux16_line
xline15 lo0 hi2 ph15 ph7 np15 nn15 vdd vss phase_mux16_line

* Each series stack of the trees is split into two halves with the inputs in opposite order, so
* every line sees the same delay and every step is one phase.
xtreep np0 np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 np13 np14 np15 clkp vdd vss phase_mux16_tree
xtreen nn0 nn1 nn2 nn3 nn4 nn5 nn6 nn7 nn8 nn9 nn10 nn11 nn12 nn13 nn14 nn15 clkn vdd vss phase_mux16_tree

* clkp and clkn carry opposite phases, so a cross-coupled pair on the outputs ties each rising edge
* to the falling edge of the other output, and the skew that the two trees' mismatch leaves is
* shared with the falling edges. The pair is weaker than the last inverters, which still pass the
* merged pulse of a step on their own.
Nxpp clkn clkp vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ three fifths of the final pmos
Nxpn clkn clkp vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ three fifths of the final nmos
Nxnp clkp clkn vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ same as nxpp
Nxnn clkp clkn vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ same as nxpn

* local nets
Clo0 lo0 vss {0.15f*wscale*cscale}
Clo0x lo0x vss {0.15f*wscale*cscale}
Clo1 lo1 vss {0.15f*wscale*cscale}
Clo1x lo1x vss {0.15f*wscale*cscale}
Clo2 lo2 vss {0.15f*wscale*cscale}
Clo2x lo2x vss {0.15f*wscale*cscale}
Clo3 lo3 vss {0.15f*wscale*cscale}
Clo3x lo3x vss {0.15f*wscale*cscale}
Chi0 hi0 vss {0.15f*wscale*cscale}
Chi0x hi0x vss {0.15f*wscale*cscale}
Chi1 hi1 vss {0.15f*wscale*cscale}
Chi1x hi1x vss {0.15f*wscale*cscale}
Chi2 hi2 vss {0.15f*wscale*cscale}
Chi2x hi2x vss {0.15f*wscale*cscale}
Chi3 hi3 vss {0.15f*wscale*cscale}
Chi3x hi3x vss {0.15f*wscale*cscale}
Cnp0 np0 vss {0.15f*wscale*cscale}
Cnn0 nn0 vss {0.15f*wscale*cscale}
Cnp1 np1 vss {0.15f*wscale*cscale}
Cnn1 nn1 vss {0.15f*wscale*cscale}
Cnp2 np2 vss {0.15f*wscale*cscale}
Cnn2 nn2 vss {0.15f*wscale*cscale}
Cnp3 np3 vss {0.15f*wscale*cscale}
Cnn3 nn3 vss {0.15f*wscale*cscale}
Cnp4 np4 vss {0.15f*wscale*cscale}
Cnn4 nn4 vss {0.15f*wscale*cscale}
Cnp5 np5 vss {0.15f*wscale*cscale}
Cnn5 nn5 vss {0.15f*wscale*cscale}
Cnp6 np6 vss {0.15f*wscale*cscale}
Cnn6 nn6 vss {0.15f*wscale*cscale}
Cnp7 np7 vss {0.15f*wscale*cscale}
Cnn7 nn7 vss {0.15f*wscale*cscale}
Cnp8 np8 vss {0.15f*wscale*cscale}
Cnn8 nn8 vss {0.15f*wscale*cscale}
Cnp9 np9 vss {0.15f*wscale*cscale}
Cnn9 nn9 vss {0.15f*wscale*cscale}
Cnp10 np10 vss {0.15f*wscale*cscale}
Cnn10 nn10 vss {0.15f*wscale*cscale}
Cnp11 np11 vss {0.15f*wscale*cscale}
Cnn11 nn11 vss {0.15f*wscale*cscale}
Cnp12 np12 vss {0.15f*wscale*cscale}
Cnn12 nn12 vss {0.15f*wscale*cscale}
Cnp13 np13 vss {0.15f*wscale*cscale}
Cnn13 nn13 vss {0.15f*wscale*cscale}
Cnp14 np14 vss {0.15f*wscale*cscale}
Cnn14 nn14 vss {0.15f*wscale*cscale}
Cnp15 np15 vss {0.15f*wscale*cscale}
Cnn15 nn15 vss {0.15f*wscale*cscale}
Csb0 sb0 vss {0.15f*wscale*cscale}
Csb1 sb1 vss {0.15f*wscale*cscale}
Csb2 sb2 vss {0.15f*wscale*cscale}
Csb3 sb3 vss {0.15f*wscale*cscale}
.ends phase_mux16
