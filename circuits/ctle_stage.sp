* the first stage of the front end overrides rload, rbias and rdegen; the defaults are the second's
.subckt ctle_stage inp inn outp outn b0 b1 b2 vdd vss params: rload=250 rbias=6700 rdegen=550

* loads and input pair
Rloadp vdd outp {rload*rscale} $ drops about 150 mV at typical, which puts the output common mode in the slicer range
Rloadn vdd outn {rload*rscale} $ matches Rloadp
Ninp outn inp sourcep vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ about 5 uA a fin, moderate inversion for gm over current near 10 per volt
Ninn outp inn sourcen vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06 $ matches Ninp

* split tails
Rbias vdd bias {rbias*rscale} $ reference of (vdd - vgs) / R, so the load drop follows a resistor ratio over corners
Nreference bias bias vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ diode of the tail mirror, one twelfth of a tail
Ntailp sourcep bias vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ wide for a low saturation voltage, the source sits near 0.2 V
Ntailn sourcen bias vss vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.044e-05 $ matches Ntailp

* boost bit inverters
Ninvertlow0 b0_inverted b0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh0 b0_inverted b0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninvertlow1 b1_inverted b1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh1 b1_inverted b1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninvertlow2 b2_inverted b2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only
Ninverthigh2 b2_inverted b2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ static gate drive only

* degeneration resistance
* a set boost bit opens its shunt, so code 7 leaves Rdegen alone and code 0 has the least degeneration
Rdegen sourcep sourcen {rdegen*rscale} $ degeneration at code 7, about 7 dB of peaking a stage
Rshunt0p sourcep shunt0p {930*rscale} $ lsb shunt, half of the branch on each side of the switch
Nshunt0 shunt0p b0_inverted shunt0n vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=7.16e-07 pdej=7.16e-07 $ on resistance about a quarter of its branch
Rshunt0n shunt0n sourcen {930*rscale} $ matches Rshunt0p
Rshunt1p sourcep shunt1p {290*rscale} $ middle shunt, a third of the lsb branch
Nshunt1 shunt1p b1_inverted shunt1n vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2.012e-06 pdej=2.012e-06 $ on resistance about a quarter of its branch
Rshunt1n shunt1n sourcen {290*rscale} $ matches Rshunt1p
Rshunt2p sourcep shunt2p {97*rscale} $ msb shunt, sets the degeneration of codes 0 to 3
Nshunt2 shunt2p b2_inverted shunt2n vss nmos_lvt l=20n nfin=104 asej=9.547e-14 adej=9.547e-14 psej=5.684e-06 pdej=5.684e-06 $ on resistance about a quarter of its branch
Rshunt2n shunt2n sourcen {97*rscale} $ matches Rshunt2p

* degeneration capacitance
* each branch is two equal capacitors in series around its switch, so a branch of C uses 2C a side
Cboost0p sourcep boost0p {64f*cscale} $ 32 fF branch, binary weighted
Rboost0p sourcep boost0p {20000*rscale} $ holds the open switch at the source level, far above the branch reactance
Nboost0 boost0p b0 boost0n vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ on resistance well below the branch reactance at 8 GHz
Cboost0n boost0n sourcen {64f*cscale} $ matches Cboost0p
Rboost0n boost0n sourcen {20000*rscale} $ matches Rboost0p
Cboost1p sourcep boost1p {128f*cscale} $ 64 fF branch
Rboost1p sourcep boost1p {20000*rscale} $ as Rboost0p
Nboost1 boost1p b1 boost1n vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ twice Nboost0 for twice the capacitance
Cboost1n boost1n sourcen {128f*cscale} $ matches Cboost1p
Rboost1n boost1n sourcen {20000*rscale} $ matches Rboost1p
Cboost2p sourcep boost2p {256f*cscale} $ 128 fF branch
Rboost2p sourcep boost2p {20000*rscale} $ as Rboost0p
Nboost2 boost2p b2 boost2n vss nmos_lvt l=20n nfin=60 asej=5.508e-14 adej=5.508e-14 psej=3.308e-06 pdej=3.308e-06 $ near four times Nboost0 for four times the capacitance
Cboost2n boost2n sourcen {256f*cscale} $ matches Cboost2p
Rboost2n boost2n sourcen {20000*rscale} $ matches Rboost2p

* local wires
Cwiresourcep sourcep vss {0.15f*wscale*cscale}
Cwiresourcen sourcen vss {0.15f*wscale*cscale}
Cwirebias bias vss {0.15f*wscale*cscale}
Cwireb0 b0_inverted vss {0.15f*wscale*cscale}
Cwireb1 b1_inverted vss {0.15f*wscale*cscale}
Cwireb2 b2_inverted vss {0.15f*wscale*cscale}
Cwireshunt0p shunt0p vss {0.15f*wscale*cscale}
Cwireshunt0n shunt0n vss {0.15f*wscale*cscale}
Cwireshunt1p shunt1p vss {0.15f*wscale*cscale}
Cwireshunt1n shunt1n vss {0.15f*wscale*cscale}
Cwireshunt2p shunt2p vss {0.15f*wscale*cscale}
Cwireshunt2n shunt2n vss {0.15f*wscale*cscale}
Cwireboost0p boost0p vss {0.15f*wscale*cscale}
Cwireboost0n boost0n vss {0.15f*wscale*cscale}
Cwireboost1p boost1p vss {0.15f*wscale*cscale}
Cwireboost1n boost1n vss {0.15f*wscale*cscale}
Cwireboost2p boost2p vss {0.15f*wscale*cscale}
Cwireboost2n boost2n vss {0.15f*wscale*cscale}
.ends ctle_stage
