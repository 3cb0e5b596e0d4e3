* board trace and connector, per leg against ground, 50 ohm
* differential insertion loss 3.1 dB at 1 GHz, 8.6 dB at 4 GHz, 14.0 dB at 8 GHz (channel_ac.sp)

.subckt board_channel inp inn outp outn
Xlegp inp outp board_channel_leg
Xlegn inn outn board_channel_leg
.ends board_channel

.subckt board_channel_leg in out
Xs1 in n1 board_channel_section
Xs2 n1 n2 board_channel_section
Xs3 n2 n3 board_channel_section
Xs4 n3 n4 board_channel_section
Xs5 n4 n5 board_channel_section
Xs6 n5 n6 board_channel_section
Xs7 n6 n7 board_channel_section
Xs8 n7 n8 board_channel_section

* trace delay beyond the ladder
Tdelay n8 0 trace 0 z0=50 td=135p rel=10

* connector
Lconn1 trace conn 0.2n
Cconn conn 0 0.2p
Lconn2 conn pin 0.2n

* board coupling capacitor
Cac pin out 100n
.ends board_channel_leg

* one eighth of the loss fit
* the ladder keeps only 30 ps of line delay, so the skin and dielectric
* branches set most of its phase and the delay sits in Tdelay
.subckt board_channel_section a b
Rdc a s0 0.05
Rskin1 s0 s1 1.83
Lskin1 s0 s1 1.46n
Rskin2 s1 s2 1.03
Lskin2 s1 s2 206p
Rskin3 s2 s3 3.45
Lskin3 s2 s3 172p
Rskin4 s3 s4 5.41
Lskin4 s3 s4 67.3p
Rskin5 s4 s5 16.3
Lskin5 s4 s5 50.5p
Lline s5 b 188p

Cline b 0 75f
Rdiel1 b d1 5.05k
Cdiel1 d1 0 126f
Rdiel2 b d2 2.21k
Cdiel2 d2 0 71.9f
Rdiel3 b d3 462
Cdiel3 d3 0 86.2f
Rdiel4 b d4 133
Cdiel4 d4 0 74.8f
Rdiel5 b d5 20.6
Cdiel5 d5 0 121f
.ends board_channel_section
