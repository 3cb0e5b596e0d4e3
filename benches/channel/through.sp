far-end prbs-7 through the board channel
.include channel.sp
.include ../far_end_prbs7.sp

Xfar farp farn far_end
Xchannel farp farn nearp nearn board_channel
Rloadp nearp 0 50
Rloadn nearn 0 50

* no step cap, because with one ngspice can stop at a source corner
.tran 0.5p 10.4n

.control
run
let far = v(farp)-v(farn)
let near = v(nearp)-v(nearn)
wrdata through.txt far near
let reached_time = time[length(time) - 1]
echo "reached_time = $&reached_time"
.endc
.end
