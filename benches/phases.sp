* phase_source16: ideal clock phases of 8 GHz behind 100 ohm, for benches only
* Each phase is a sine of 2.01 vdd amplitude clipped to the rails, which crosses from 0 to vdd in
* 10 ps, nearly linearly. A pulse source would give the same edges but 64 breakpoints a period,
* which hold ngspice near 0.5 ps steps and cost the lane bench most of its time.

.subckt phase_source16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 params: start=100p

* phase k rises k x 7.8125 ps after phase 0, 50 percent duty at mid-swing; every phase is held low
* until its first rising edge, so the operating point sees all phases low as with pulse sources
Bph0 src0 0 v = time < ({start} + 0.0p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 5.0p)))))
Bph1 src1 0 v = time < ({start} + 7.8125p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 12.8125p)))))
Bph2 src2 0 v = time < ({start} + 15.625p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 20.625p)))))
Bph3 src3 0 v = time < ({start} + 23.4375p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 28.4375p)))))
Bph4 src4 0 v = time < ({start} + 31.25p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 36.25p)))))
Bph5 src5 0 v = time < ({start} + 39.0625p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 44.0625p)))))
Bph6 src6 0 v = time < ({start} + 46.875p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 51.875p)))))
Bph7 src7 0 v = time < ({start} + 54.6875p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 59.6875p)))))
Bph8 src8 0 v = time < ({start} + 62.5p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 67.5p)))))
Bph9 src9 0 v = time < ({start} + 70.3125p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 75.3125p)))))
Bph10 src10 0 v = time < ({start} + 78.125p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 83.125p)))))
Bph11 src11 0 v = time < ({start} + 85.9375p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 90.9375p)))))
Bph12 src12 0 v = time < ({start} + 93.75p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 98.75p)))))
Bph13 src13 0 v = time < ({start} + 101.5625p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 106.5625p)))))
Bph14 src14 0 v = time < ({start} + 109.375p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 114.375p)))))
Bph15 src15 0 v = time < ({start} + 117.1875p) ? 0 : max(0, min({vdd}, {vdd/2} + {2.01*vdd}*sin({2*pi*8e9}*(time - ({start} + 122.1875p)))))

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
