* slicer trim transfer
.param vcm=0.55 vdiff=0 period=125p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.include stimulus.inc

Vclock clock_source 0 pulse(0 {vdd} 20p 12p 12p {period/2-12p} {period})
Vinp inp_source 0 {vcm+vdiff/2}
Vinn inn_source 0 {vcm-vdiff/2}

* the third decision is read, so the first two clear any start-up state
* n0 stands for code -0, the sign bit alone, which sits half a step below zero
.control
set codes = ( -31 -28 -24 -20 -16 -15 -12 -8 -4 -1 n0 0 1 4 8 12 15 16 20 24 28 31 )
foreach code $codes
  strcmp negative_zero $code n0
  if $negative_zero eq 0
    let magnitude = 0
    let bit5 = 1
  else
    let magnitude = abs($code)
    let bit5 = $code lt 0
  end
  let bit0 = magnitude - 2*floor(magnitude/2)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
  let bit4 = floor(magnitude/16) - 2*floor(magnitude/32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5

  let low = -0.25
  let high = 0.25
  repeat 10
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 0.5p 370p
    if time[length(time)-1] lt 369p
      echo trim: transient stopped early at code $code
      quit 1
    end
    let decision = -10
    meas tran decision find v(q) at=365p
    if decision lt -1
      echo trim: no decision at code $code
      quit 1
    end
    if decision gt 0.5*v(vdd)[0]
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let flip = 1000*(low + high)/2
  if $negative_zero eq 0
    echo code -0 flip_mv $&flip
  else
    echo code $code flip_mv $&flip
  end
end
echo done
.endc
.end
