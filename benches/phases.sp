* phase_source16: ideal clock phases of 8 GHz behind 100 ohm, for benches only

.subckt phase_source16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 params: start=100p

* phase k rises k x 7.8125 ps after phase 0, 50 percent duty at mid-swing
Vph0 src0 0 pulse(0 {vdd} {start+0*7.8125p} 10p 10p 52.5p 125p)
Vph1 src1 0 pulse(0 {vdd} {start+1*7.8125p} 10p 10p 52.5p 125p)
Vph2 src2 0 pulse(0 {vdd} {start+2*7.8125p} 10p 10p 52.5p 125p)
Vph3 src3 0 pulse(0 {vdd} {start+3*7.8125p} 10p 10p 52.5p 125p)
Vph4 src4 0 pulse(0 {vdd} {start+4*7.8125p} 10p 10p 52.5p 125p)
Vph5 src5 0 pulse(0 {vdd} {start+5*7.8125p} 10p 10p 52.5p 125p)
Vph6 src6 0 pulse(0 {vdd} {start+6*7.8125p} 10p 10p 52.5p 125p)
Vph7 src7 0 pulse(0 {vdd} {start+7*7.8125p} 10p 10p 52.5p 125p)
Vph8 src8 0 pulse(0 {vdd} {start+8*7.8125p} 10p 10p 52.5p 125p)
Vph9 src9 0 pulse(0 {vdd} {start+9*7.8125p} 10p 10p 52.5p 125p)
Vph10 src10 0 pulse(0 {vdd} {start+10*7.8125p} 10p 10p 52.5p 125p)
Vph11 src11 0 pulse(0 {vdd} {start+11*7.8125p} 10p 10p 52.5p 125p)
Vph12 src12 0 pulse(0 {vdd} {start+12*7.8125p} 10p 10p 52.5p 125p)
Vph13 src13 0 pulse(0 {vdd} {start+13*7.8125p} 10p 10p 52.5p 125p)
Vph14 src14 0 pulse(0 {vdd} {start+14*7.8125p} 10p 10p 52.5p 125p)
Vph15 src15 0 pulse(0 {vdd} {start+15*7.8125p} 10p 10p 52.5p 125p)

* source impedance
Rph0 src0 ph0 100
Rph1 src1 ph1 100
Rph2 src2 ph2 100
Rph3 src3 ph3 100
Rph4 src4 ph4 100
Rph5 src5 ph5 100
Rph6 src6 ph6 100
Rph7 src7 ph7 100
Rph8 src8 ph8 100
Rph9 src9 ph9 100
Rph10 src10 ph10 100
Rph11 src11 ph11 100
Rph12 src12 ph12 100
Rph13 src13 ph13 100
Rph14 src14 ph14 100
Rph15 src15 ph15 100
.ends phase_source16
