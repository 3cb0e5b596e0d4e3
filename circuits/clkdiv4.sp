.subckt clkdiv4 clkp clkn c4p c4n c2p c2n vdd vss

* the two rails of each stage feed each other's master, so the pair toggles on every rising
* clock edge, and the cross-coupled keeper forces the rails apart from any power-up state

* half rate masters, transparent while clkp is low
Np_halfma1 halfma1 half_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_halfma2 half_mp clkp halfma1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfma2 half_mp clkn halfma2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfma1 halfma2 half_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_halfmb1 halfmb1 half_p vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_halfmb2 half_mn clkp halfmb1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfmb2 half_mn clkn halfmb2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfmb1 halfmb2 half_p vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave

* half rate slaves, transparent while clkp is high
Np_halfsa1 halfsa1 half_mp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_halfsa2 half_p clkn halfsa1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfsa2 half_p clkp halfsa2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfsa1 halfsa2 half_mp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_halfsb1 halfsb1 half_mn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_halfsb2 half_n clkn halfsb1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfsb2 half_n clkp halfsb2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_halfsb1 halfsb2 half_mn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper

* half rate keeper
Np_halfka half_n half_p vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Nn_halfka half_n half_p vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Np_halfkb half_p half_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Nn_halfkb half_p half_n vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win

* c4 buffers
Np_c4p_buffer1 half_bp half_p vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ tapers to the output stage
Nn_c4p_buffer1 half_bp half_p vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ tapers to the output stage
Np_c4p_buffer2 c4p half_bp vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ four demux first stages, the c2 stage and 8 fF
Nn_c4p_buffer2 c4p half_bp vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ four demux first stages, the c2 stage and 8 fF
Np_c4n_buffer1 half_bn half_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ tapers to the output stage
Nn_c4n_buffer1 half_bn half_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ tapers to the output stage
Np_c4n_buffer2 c4n half_bn vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ four demux first stages, the c2 stage and 8 fF
Nn_c4n_buffer2 c4n half_bn vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ four demux first stages, the c2 stage and 8 fF

* quarter rate masters, transparent while c4p is low
Np_quarterma1 quarterma1 quarter_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_quarterma2 quarter_mp c4p quarterma1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quarterma2 quarter_mp c4n quarterma2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quarterma1 quarterma2 quarter_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_quartermb1 quartermb1 quarter_p vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave
Np_quartermb2 quarter_mn c4p quartermb1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartermb2 quarter_mn c4n quartermb2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartermb1 quartermb2 quarter_p vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ drives one slave

* quarter rate slaves, transparent while c4p is high
Np_quartersa1 quartersa1 quarter_mp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_quartersa2 quarter_p c4n quartersa1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartersa2 quarter_p c4p quartersa2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartersa1 quartersa2 quarter_mp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_quartersb1 quartersb1 quarter_mn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper
Np_quartersb2 quarter_n c4n quartersb1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartersb2 quarter_n c4p quartersb2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ same as the data device
Nn_quartersb1 quartersb2 quarter_mn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ overrides the keeper

* quarter rate keeper
Np_quarterka quarter_n quarter_p vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Nn_quarterka quarter_n quarter_p vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Np_quarterkb quarter_p quarter_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win
Nn_quarterkb quarter_p quarter_n vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ weak, the slaves must win

* c2 buffers
Np_c2p_buffer1 quarter_bp quarter_p vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ tapers to the output stage
Nn_c2p_buffer1 quarter_bp quarter_p vss vss nmos_lvt l=20n nfin=5 asej=4.590e-15 adej=4.590e-15 psej=3.380e-07 pdej=3.380e-07 $ tapers to the output stage
Np_c2p_buffer2 c2p quarter_bp vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06 $ four demux second stages, 8 fF and 20 fF to the logic
Nn_c2p_buffer2 c2p quarter_bp vss vss nmos_lvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ four demux second stages, 8 fF and 20 fF to the logic
Np_c2n_buffer1 quarter_bn quarter_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ tapers to the output stage
Nn_c2n_buffer1 quarter_bn quarter_n vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ tapers to the output stage
Np_c2n_buffer2 c2n quarter_bn vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.160e-07 pdej=7.160e-07 $ four demux second stages and 8 fF
Nn_c2n_buffer2 c2n quarter_bn vss vss nmos_lvt l=20n nfin=10 asej=9.180e-15 adej=9.180e-15 psej=6.080e-07 pdej=6.080e-07 $ four demux second stages and 8 fF

* local nets
Chalf_bn half_bn vss {0.15f*wscale*cscale}
Chalf_bp half_bp vss {0.15f*wscale*cscale}
Chalf_mn half_mn vss {0.15f*wscale*cscale}
Chalf_mp half_mp vss {0.15f*wscale*cscale}
Chalf_n half_n vss {0.15f*wscale*cscale}
Chalf_p half_p vss {0.15f*wscale*cscale}
Chalfma1 halfma1 vss {0.15f*wscale*cscale}
Chalfma2 halfma2 vss {0.15f*wscale*cscale}
Chalfmb1 halfmb1 vss {0.15f*wscale*cscale}
Chalfmb2 halfmb2 vss {0.15f*wscale*cscale}
Chalfsa1 halfsa1 vss {0.15f*wscale*cscale}
Chalfsa2 halfsa2 vss {0.15f*wscale*cscale}
Chalfsb1 halfsb1 vss {0.15f*wscale*cscale}
Chalfsb2 halfsb2 vss {0.15f*wscale*cscale}
Cquarter_bn quarter_bn vss {0.15f*wscale*cscale}
Cquarter_bp quarter_bp vss {0.15f*wscale*cscale}
Cquarter_mn quarter_mn vss {0.15f*wscale*cscale}
Cquarter_mp quarter_mp vss {0.15f*wscale*cscale}
Cquarter_n quarter_n vss {0.15f*wscale*cscale}
Cquarter_p quarter_p vss {0.15f*wscale*cscale}
Cquarterma1 quarterma1 vss {0.15f*wscale*cscale}
Cquarterma2 quarterma2 vss {0.15f*wscale*cscale}
Cquartermb1 quartermb1 vss {0.15f*wscale*cscale}
Cquartermb2 quartermb2 vss {0.15f*wscale*cscale}
Cquartersa1 quartersa1 vss {0.15f*wscale*cscale}
Cquartersa2 quartersa2 vss {0.15f*wscale*cscale}
Cquartersb1 quartersb1 vss {0.15f*wscale*cscale}
Cquartersb2 quartersb2 vss {0.15f*wscale*cscale}
Cc4p c4p vss {0.15f*wscale*cscale}
Cc4n c4n vss {0.15f*wscale*cscale}
Cc2p c2p vss {0.15f*wscale*cscale}
Cc2n c2n vss {0.15f*wscale*cscale}
.ends clkdiv4
