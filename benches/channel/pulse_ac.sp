board channel transfer for the pulse check
.include channel.sp

Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsourcep sp inp 50
Rsourcen sn inn 50
Xchannel inp inn outp outn board_channel
Rloadp outp 0 50
Rloadn outn 0 50

.control
* 1 MHz stands in for the DC bin, which the coupling capacitors would null
ac lin 1 1meg 1meg
let hd = v(outp)-v(outn)
wrdata pulse_ac_dc.txt hd
ac lin 1024 125meg 128g
let h = v(outp)-v(outn)
wrdata pulse_ac.txt h
.endc
.end
