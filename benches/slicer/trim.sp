* slicer trim transfer
.param vcm=0.55 vdiff=0 period=125p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
.include stimulus.inc

* a flip moves by 1 to 3 mV with the time steps at the default reltol, which is a step of the trim
.option reltol=3e-4

Vclock clock_source 0 pulse(0 {vdd} 20p 12p 12p {period/2-12p} {period})
Vinp inp_source 0 {vcm+vdiff/2}
Vinn inn_source 0 {vcm-vdiff/2}

* the third decision is read, so the first two clear any start-up state
* a level next to the one before is searched in a window of 8 mV about that flip, 9 halvings,
* and any other level over 400 mV in 12; a flip at a window's edge is searched again in full
.control
set levels = ( 0 1 2 15 16 31 32 47 48 63 64 65 79 80 95 96 111 112 125 126 127 )
let previous_level = -10
let previous_flip = 0
foreach level $levels
  let u = $level
  if u lt 0 or u gt 127
    echo trim: level $level outside 0 to 127
    quit 1
  end
  let bit0 = u - 2*floor(u/2)
  let bit1 = floor(u/2) - 2*floor(u/4)
  let bit2 = floor(u/4) - 2*floor(u/8)
  let bit3 = floor(u/8) - 2*floor(u/16)
  let bit4 = floor(u/16) - 2*floor(u/32)
  let bit5 = floor(u/32) - 2*floor(u/64)
  let bit6 = floor(u/64) - 2*floor(u/128)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  alterparam b6 = $&bit6

  let narrow = u - previous_level eq 1
  let searching = 1
  while searching gt 0
    if narrow gt 0
      let low = previous_flip - 0.008
      let high = previous_flip + 0.008
      let halvings = 9
    else
      let low = -0.2
      let high = 0.2
      let halvings = 12
    end
    let bottom = low
    let top = high
    let halving = 0
    while halving lt halvings
      let halving = halving + 1
      let middle = (low + high)/2
      alterparam vdiff = $&middle
      reset
      tran 0.5p 370p
      if time[length(time)-1] lt 369p
        echo trim: transient stopped early at level $level
        quit 1
      end
      let decision = -10
      meas tran decision find v(q) at=365p
      if decision lt -1
        echo trim: no decision at level $level
        quit 1
      end
      if decision gt 0.5*v(vdd)[0]
        let high = middle
      else
        let low = middle
      end
      destroy all
    end
    let searching = 0
    let margin = 1.5*(top - bottom)/2^halvings
    if low lt bottom + margin or high gt top - margin
      if narrow gt 0
        let narrow = 0
        let searching = 1
      else
        echo trim: flip outside the search window at level $level
        quit 1
      end
    end
  end
  let previous_level = u
  let previous_flip = (low + high)/2
  let flip = 1000*previous_flip
  echo level $level flip_mv $&flip
end
echo done
.endc
.end
