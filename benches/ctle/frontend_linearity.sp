* front end output at 1 dB compression of its dc transfer, every boost code; an output that never
* compresses within the sweep reads as the sweep's end, a lower bound

* supply and boost code
Vdd vdd 0 {vdd}
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Rb0 b0_source b0 100
Rb1 b1_source b1 100
Rb2 b2_source b2 100

* common offset code at 64
Vcos0 cos0_source 0 0
Rcos0 cos0_source cos0 100
Vcos1 cos1_source 0 0
Rcos1 cos1_source cos1 100
Vcos2 cos2_source 0 0
Rcos2 cos2_source cos2 100
Vcos3 cos3_source 0 0
Rcos3 cos3_source cos3 100
Vcos4 cos4_source 0 0
Rcos4 cos4_source cos4 100
Vcos5 cos5_source 0 0
Rcos5 cos5_source cos5 100
Vcos6 cos6_source 0 {vdd}
Rcos6 cos6_source cos6 100

* differential dc drive about the tap, which a symmetric drive leaves where it is
Vdiff diff 0 0
Bsourcep sourcep 0 v = v(xfrontend.xterm.tap) + v(diff) / 2
Bsourcen sourcen 0 v = v(xfrontend.xterm.tap) - v(diff) / 2
Rsourcep sourcep padp 50
Rsourcen sourcen padn 50

Xfrontend padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend

* clocks held low through the mux's source impedance; the slicer inputs are gates, so the dc
* transfer does not depend on the clock level
Vclock clock_level 0 0
Rclock_dp clock_level clk_dp 100
Rclock_dn clock_level clk_dn 100
Rclock_ep clock_level clk_ep 100
Rclock_en clock_level clk_en 100
Xslicers outp outn clk_dp clk_dn clk_ep clk_en vdd 0 ctle_slicer_load_held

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
  let applied = floor(v(b0)[400] / $supply_text + 0.5) + 2 * floor(v(b1)[400] / $supply_text + 0.5) + 4 * floor(v(b2)[400] / $supply_text + 0.5)
  let held = v(clk_dp)[400]
  if abs(applied - $code) > 0.1
    echo "frontend_linearity: code $code ran with the bits of code $&applied"
    quit 1
  end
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
  echo "clock $&held code $code small-signal gain $&small, output at 1 dB compression $&linear mVppd"
  echo "linear_code{$code}_mvppd = $&linear"
  if linear < $least_text
    set least_text = "$&linear"
  end
end
echo "linear_output_mvppd = $least_text"
echo done
.endc
