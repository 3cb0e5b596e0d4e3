* front end small-signal response per boost code, slicer clocks held low and then high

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

* 100 ohm differential source, ac coupled as on the board
Vsourcep sourcep 0 dc 0 ac 0.5
Vsourcen sourcen 0 dc 0 ac -0.5
Rsourcep sourcep couplep 50
Rsourcen sourcen couplen 50
Ccouplep couplep padp 100n
Ccouplen couplen padn 100n

Xfrontend padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend

* clocks held through the mux's source impedance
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
echo "state clock code applied dc_db peak_db peak_ghz boost_8ghz_db out_cm_v stage1_ma stage2_ma"
foreach state low high
  strcmp is_low $state low
  if $is_low eq 0
    alter vclock dc = 0
  else
    alter vclock dc = $supply_text
  end
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = ($code % 2) * $supply_text
    let bit1 = (floor($code / 2) % 2) * $supply_text
    let bit2 = floor($code / 4) * $supply_text
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2

    op
    let held = v(clk_dp)
    let applied = floor(v(b0) / $supply_text + 0.5) + 2 * floor(v(b1) / $supply_text + 0.5) + 4 * floor(v(b2) / $supply_text + 0.5)
    let cm = (v(outp) + v(outn)) / 2
    let stage1 = 1000 * (@r.xfrontend.xstage1.rloadp[i] + @r.xfrontend.xstage1.rloadn[i] + @r.xfrontend.xstage1.rbias[i])
    let stage2 = 1000 * (@r.xfrontend.xstage2.rloadp[i] + @r.xfrontend.xstage2.rloadn[i] + @r.xfrontend.xstage2.rbias[i])
    if abs(applied - $code) > 0.1
      echo "frontend_ac: code $code ran with the bits of code $&applied"
      quit 1
    end
    set held_text = "$&held"
    set applied_text = "$&applied"
    set cm_text = "$&cm"
    set stage1_text = "$&stage1"
    set stage2_text = "$&stage2"

    ac dec 40 10meg 40g
    let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
    meas ac dc_db find gain at=100meg
    meas ac peak_db max gain
    let top = real(gain) ge (peak_db - 1e-3)
    let peak_hz = mean(top * real(frequency)) / mean(top)
    meas ac g8 find gain at=8g
    let boost = g8 - dc_db
    let peak_ghz = peak_hz / 1e9
    echo "state $state $held_text $code $applied_text $&dc_db $&peak_db $&peak_ghz $&boost $cm_text $stage1_text $stage2_text"
    echo "boost_8ghz_code{$code}_clock_{$state}_db = $&boost"
  end
end
echo "out_cm_v = $cm_text"
echo "stage1_ma = $stage1_text"
echo "stage2_ma = $stage2_text"
echo done
.endc
