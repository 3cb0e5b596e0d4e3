* slicer supply current and clock load
.param vcm=0.55 vdiff=30m period=125p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
.include stimulus.inc

Vclock clock_source 0 pulse(0 {vdd} {period-6p} 12p 12p {period/2-12p} {period})
Vinp inp_source 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} {period*0.6} 15p 15p {period-15p} {2*period})
Vinn inn_source 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} {period*0.6} 15p 15p {period-15p} {2*period})

* eight whole periods after three to settle, so q toggles four times each way
.control
tran 0.5p 1.5n
if time[length(time)-1] lt 1.49n
  echo supply: transient stopped early
  quit 1
end
let supply = -1
let clock_charge = 0
meas tran supply avg i(Vsupply) from=0.5n to=1.5n
meas tran clock_charge integ i(Vclock) from=980p to=1050p
if supply eq -1
  echo supply: no current measured
  quit 1
end
let supply_ua = -1e6*supply

* the code pins at vdd feed the ladders from the logic's supply, which counts with the slicer's
let code_ua = 0
foreach pin 0 1 2 3 4 5 6
  let pin_current = 0
  meas tran pin_current avg i(Vt$pin) from=0.5n to=1.5n
  if pin_current lt 0
    let code_ua = code_ua - 1e6*pin_current
  end
end
let total_ua = supply_ua + code_ua
let clock_ff = -1e15*clock_charge/v(vdd)[0]
echo figure supply_ua $&supply_ua
echo figure code_pin_ua $&code_ua
echo figure total_ua $&total_ua
echo figure clock_load_ff $&clock_ff
echo done
.endc
.end
