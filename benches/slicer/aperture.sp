* slicer aperture delay
.param vcm=0.55 vstep=50m period=125p tstep=375p polarity=1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
.include stimulus.inc

* clock crosses half supply at 125, 250 and 375 ps; the line steps once near the third edge
Vclock clock_source 0 pulse(0 {vdd} {period-6p} 12p 12p {period/2-12p} {period})
Vinp inp_source 0 pwl(0 {vcm+polarity*vstep/2} {tstep-7.5p} {vcm+polarity*vstep/2} {tstep+7.5p} {vcm-polarity*vstep/2})
Vinn inn_source 0 pwl(0 {vcm-polarity*vstep/2} {tstep-7.5p} {vcm-polarity*vstep/2} {tstep+7.5p} {vcm+polarity*vstep/2})

.control
let edge = 375p
foreach polarity 1 -1
  alterparam polarity = $polarity
  let early = edge - 40p
  let late = edge + 40p
  repeat 10
    let middle = (early + late)/2
    alterparam tstep = $&middle
    reset
    tran 0.5p 480p
    if time[length(time)-1] lt 479p
      echo aperture: transient stopped early
      quit 1
    end
    let decision = -10
    meas tran decision find v(q) at=470p
    if decision lt -1
      echo aperture: no decision
      quit 1
    end
    let kept = decision gt 0.5*v(vdd)[0]
    if $polarity lt 0
      let kept = 1 - kept
    end
    if kept gt 0
      let late = middle
    else
      let early = middle
    end
    destroy all
  end

  * the line reaches the pins later than the source through 500 ohm and the wire
  let instant = (early + late)/2
  alterparam tstep = $&instant
  reset
  tran 0.5p 480p
  let differential = v(inp) - v(inn)
  let pin_cross = -1
  meas tran pin_cross when differential=0 cross=1 td=300p
  if pin_cross lt 0
    echo aperture: line never crossed at the pins
    quit 1
  end
  let pin_ps = 1e12*(pin_cross - edge)
  let source_ps = 1e12*(instant - edge)
  * polarity 1 takes inp from above inn to below it, a falling line
  if $polarity gt 0
    echo figure aperture_pin_fall_ps $&pin_ps
    echo figure aperture_source_fall_ps $&source_ps
  else
    echo figure aperture_pin_rise_ps $&pin_ps
    echo figure aperture_source_rise_ps $&source_ps
  end
  destroy all
end
echo done
.endc
.end
