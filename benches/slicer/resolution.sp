* slicer resolution time at 5 mV
.param vcm=0.55 vdiff=5m period=125p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
.include stimulus.inc

* clock rises at period, 2*period, ...; the line alternates sign every cycle
Vclock clock_source 0 pulse(0 {vdd} {period-6p} 12p 12p {period/2-12p} {period})
Vinp inp_source 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} {period*0.6} 15p 15p {period-15p} {2*period})
Vinn inn_source 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} {period*0.6} 15p 15p {period-15p} {2*period})

.control
tran 0.5p 1.125n
if length(time) lt 2
  echo resolution: transient failed
  quit 1
end
if time[length(time)-1] lt 1.12n
  echo resolution: transient stopped early
  quit 1
end

let half = 0.5*v(vdd)[0]
let worst_rise = 0
let worst_fall = 0
let cycle = 2
repeat 6
  let start = cycle*125p - 20p
  let rise = -1
  let fall = -1
  meas tran rise trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half rise=1 td=$&start
  meas tran fall trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half fall=1 td=$&start
  if rise gt 0 and rise lt 125p
    if rise gt worst_rise
      let worst_rise = rise
    end
  else
    if fall gt 0 and fall lt 125p
      if fall gt worst_fall
        let worst_fall = fall
      end
    else
      echo resolution: no decision in cycle $&cycle
      quit 1
    end
  end
  let cycle = cycle + 1
end
if worst_rise eq 0 or worst_fall eq 0
  echo resolution: q did not move both ways
  quit 1
end
let rise_ps = worst_rise*1e12
let fall_ps = worst_fall*1e12
echo figure q_rise_ps $&rise_ps
echo figure q_fall_ps $&fall_ps
echo done
.endc
.end
