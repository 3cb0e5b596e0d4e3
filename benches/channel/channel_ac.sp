board channel differential insertion loss
.include channel.sp

Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsourcep sp inp 50
Rsourcen sn inn 50
Xchannel inp inn outp outn board_channel
Rloadp outp 0 50
Rloadn outn 0 50

.ac lin 4000 10meg 40g

.control
run
let loss = -db(2*(v(outp)-v(outn)))
meas ac loss_db_1ghz find loss at=1g
meas ac loss_db_4ghz find loss at=4g
meas ac loss_db_8ghz find loss at=8g
let reflection = db(2*(v(inp)-v(inn)) - 1)
meas ac sdd11_db_1ghz find reflection at=1g
meas ac sdd11_db_8ghz find reflection at=8g
wrdata channel_loss.txt loss
.endc
.end
