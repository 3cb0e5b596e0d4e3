* phase_source16: ideal clock phases of 8 GHz behind a source resistance, for benches only
* Each phase is vdd/2 (1 + tanh(a sin(wt))) with a = 4.371, which rises from 10 to 90 % of vdd in
* 10 ps and has no corner. A pulse source gives 64 breakpoints a period, which hold ngspice near
* 0.5 ps steps, and a clipped sine has a corner at each rail, where the trapezoidal rule rejects
* steps once the phase wire is doubled.

.subckt phase_source16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 params: start=100p ohms=100

* phase k crosses vdd/2 rising at start + 5 ps + k x 7.8125 ps, 50 percent duty; every phase is held
* low until the trough before that edge, so the operating point sees all phases low
Bph0 src0 0 v = time < ({start} - 26.25p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 5p))))
Bph1 src1 0 v = time < ({start} - 18.4375p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 12.8125p))))
Bph2 src2 0 v = time < ({start} - 10.625p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 20.625p))))
Bph3 src3 0 v = time < ({start} - 2.8125p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 28.4375p))))
Bph4 src4 0 v = time < ({start} + 5p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 36.25p))))
Bph5 src5 0 v = time < ({start} + 12.8125p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 44.0625p))))
Bph6 src6 0 v = time < ({start} + 20.625p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 51.875p))))
Bph7 src7 0 v = time < ({start} + 28.4375p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 59.6875p))))
Bph8 src8 0 v = time < ({start} + 36.25p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 67.5p))))
Bph9 src9 0 v = time < ({start} + 44.0625p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 75.3125p))))
Bph10 src10 0 v = time < ({start} + 51.875p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 83.125p))))
Bph11 src11 0 v = time < ({start} + 59.6875p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 90.9375p))))
Bph12 src12 0 v = time < ({start} + 67.5p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 98.75p))))
Bph13 src13 0 v = time < ({start} + 75.3125p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 106.562p))))
Bph14 src14 0 v = time < ({start} + 83.125p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 114.375p))))
Bph15 src15 0 v = time < ({start} + 90.9375p) ? 0 : {vdd/2} + {vdd/2}*tanh(4.371*sin({2*pi*8e9}*(time - ({start} + 122.188p))))

* source resistance
Rph0 src0 ph0 {ohms}
Rph1 src1 ph1 {ohms}
Rph2 src2 ph2 {ohms}
Rph3 src3 ph3 {ohms}
Rph4 src4 ph4 {ohms}
Rph5 src5 ph5 {ohms}
Rph6 src6 ph6 {ohms}
Rph7 src7 ph7 {ohms}
Rph8 src8 ph8 {ohms}
Rph9 src9 ph9 {ohms}
Rph10 src10 ph10 {ohms}
Rph11 src11 ph11 {ohms}
Rph12 src12 ph12 {ohms}
Rph13 src13 ph13 {ohms}
Rph14 src14 ph14 {ohms}
Rph15 src15 ph15 {ohms}
.ends phase_source16
