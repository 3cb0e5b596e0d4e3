board channel pulse response
.include channel.sp

* isolated 1 UI pulse, 0.8 V differential open circuit, 15 ps edges from 100 ps
Vp sp 0 pwl(0 0 100p 0 115p 0.4 162.5p 0.4 177.5p 0)
Vn sn 0 pwl(0 0 100p 0 115p -0.4 162.5p -0.4 177.5p 0)
Rsourcep sp inp 50
Rsourcen sn inn 50
Xchannel inp inn outp outn board_channel
Rloadp outp 0 50
Rloadn outn 0 50

.tran 0.25p 3n 0 0.25p

.control
run
let vd = v(outp)-v(outn)
wrdata pulse_tran.txt vd
.endc
.end
