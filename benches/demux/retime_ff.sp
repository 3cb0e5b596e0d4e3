retime_ff clk-to-q, setup and hold

.param period=125p
.param edge=10p
.param first=250p
.param before=60p
.param after=60p
.param e2={first+edge/2+2*period}
.param e4={first+edge/2+4*period}
.param e6={first+edge/2+6*period}

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

Vclk clk_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100

* a high pulse of d around the third edge and a low pulse around the seventh, each starting
* before ahead of its edge and ending after past it
Vd d_src 0 pwl(0 0
+ {e2-before-edge/2} 0 {e2-before+edge/2} {vdd} {e2+after-edge/2} {vdd} {e2+after+edge/2} 0
+ {e4-before-edge/2} 0 {e4-before+edge/2} {vdd}
+ {e6-before-edge/2} {vdd} {e6-before+edge/2} 0 {e6+after-edge/2} 0 {e6+after+edge/2} {vdd})
Rd d_src d 100

Xdut d clk q vdd_dut 0 retime_ff

* next stage and its wire, a demux input being smaller than one retime_ff input
Cwire q 0 {4f*wscale*cscale}
Xload q clk load vdd 0 retime_ff

.control
set noaskquit
set failures = 0
set stop = 1.25e-9

* nominal capture with 60 ps on each side
tran 0.5p 1.25n uic
if time[length(time)-1] lt $stop*0.9999
  set failures = 1
end
let vmid = v(vdd)[0]/2
meas tran e2 when v(clk)=vmid rise=3
meas tran e6 when v(clk)=vmid rise=7
meas tran qr when v(q)=vmid rise=1 from=e2
meas tran qf when v(q)=vmid fall=1 from=e6
let clk_to_q_rise_ps = (qr - e2)*1e12
let clk_to_q_fall_ps = (qf - e6)*1e12
meas tran dut_current avg i(vdut) from=e2 to=e6
let supply_ua = -dut_current*1e6
let limit = 1.1*max(qr - e2, qf - e6)
let e2_window = e2 + 100p
let e6_window = e6 + 100p
print clk_to_q_rise_ps clk_to_q_fall_ps supply_ua
set vmid = "$&vmid"
set e2 = "$&e2"
set e6 = "$&e6"
set e2_window = "$&e2_window"
set e6_window = "$&e6_window"
set limit = "$&limit"

* setup and hold by bisection, a pass being both captures within 10 % of the nominal clk-to-q
foreach side before after
  set low = -40e-12
  set high = 60e-12
  let i = 0
  repeat 10
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam before = 60p
    alterparam after = 60p
    alterparam $side = $middle
    reset
    tran 0.5p 1.25n uic
    if time[length(time)-1] lt $stop*0.9999
      set failures = 1
    end
    let qr = 1
    let qf = 1
    meas tran qr when v(q)=$vmid rise=1 from=$e2 to=$e2_window
    meas tran qf when v(q)=$vmid fall=1 from=$e6 to=$e6_window
    let pass = (qr - $e2 le $limit) & (qf - $e6 le $limit)
    if pass
      set high = $middle
    else
      set low = $middle
    end
  end
  let edge_of_range = ($high ge 60e-12) | ($low le -40e-12)
  if edge_of_range
    set failures = 1
  end
  let {$side}_ps = $high*1e12
  print {$side}_ps
end

echo "failures = $failures"
if $failures eq 0
  echo done
end
.endc
.end
