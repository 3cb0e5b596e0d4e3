* four slicer input devices of 8 fins per leg, about 0.5 fF of gate each, behind the 8 fF wire
.subckt ctle_slicer_load inp inn vss
Cwirep inp vss {8f*wscale*cscale}
Cwiren inn vss {8f*wscale*cscale}
Nslicer0p vss inp vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer1p vss inp vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer2p vss inp vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer3p vss inp vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer0n vss inn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer1n vss inn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer2n vss inn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nslicer3n vss inn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
.ends ctle_slicer_load
