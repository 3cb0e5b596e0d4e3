* front end output at 1 dB compression of its dc transfer, every boost code
* an output that never compresses within the sweep reads as the sweep's end, a lower bound

.include ../../circuits/rx_term.sp
.include ../../circuits/ctle_stage.sp
.include ../../circuits/rx_frontend.sp
.include slicer_load.sp

* supply and boost code
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* differential dc drive about the tap, which a symmetric drive leaves where it is
Vdiff diff 0 0
Bsourcep sourcep 0 v = v(xfrontend.xterm.tap) + v(diff) / 2
Bsourcen sourcen 0 v = v(xfrontend.xterm.tap) - v(diff) / 2
Rsourcep sourcep padp 50
Rsourcen sourcen padn 50

Xfrontend padp padn outp outn b0 b1 b2 vdd 0 rx_frontend
Xslicers outp outn 0 ctle_slicer_load

.control
op
let supply = v(vdd)
set supply_text = "$&supply"
set least_text = 1000
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code % 2) * $supply_text
  let bit1 = (floor($code / 2) % 2) * $supply_text
  let bit2 = floor($code / 4) * $supply_text
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2

  dc vdiff -0.8 0.8 2m
  let vin = v(padp) - v(padn)
  let vout = v(outp) - v(outn)
  let slope = deriv(vout) / deriv(vin)
  let small = slope[400]
  let offset = vout[400]
  let ratio = (vout - offset) / (small * vin + 1e-9)
  let inside = ratio ge 0.891
  let out_high = vecmax(inside * (vout - offset))
  let out_low = vecmax(inside * (offset - vout))
  let linear = 1000 * 2 * ((out_high lt out_low) * out_high + (out_high ge out_low) * out_low)
  echo "code $code small-signal gain $&small, output at 1 dB compression $&linear mVppd"
  if linear < $least_text
    set least_text = "$&linear"
  end
end
echo "linear_output_mvppd = $least_text"
.endc
.end
