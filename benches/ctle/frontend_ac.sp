* front end small-signal response per boost code

.include ../../circuits/rx_term.sp
.include ../../circuits/ctle_stage.sp
.include ../../circuits/rx_frontend.sp
.include slicer_load.sp

* supply and boost code
Vdd vdd 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Bb0 b0 0 v = v(vdd)*v(code0)
Bb1 b1 0 v = v(vdd)*v(code1)
Bb2 b2 0 v = v(vdd)*v(code2)

* 100 ohm differential source, ac coupled as on the board
Vsourcep sourcep 0 dc 0 ac 0.5
Vsourcen sourcen 0 dc 0 ac -0.5
Rsourcep sourcep couplep 50
Rsourcen sourcen couplen 50
Ccouplep couplep padp 100n
Ccouplen couplen padn 100n

Xfrontend padp padn outp outn b0 b1 b2 vdd 0 rx_frontend
Xslicers outp outn 0 ctle_slicer_load

.control
echo "code  dc_db  peak_db  peak_ghz  boost_8ghz_db  out_cm_v  stage1_ma  stage2_ma"
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2

  op
  let cm = (v(outp) + v(outn)) / 2
  let stage1 = 1000 * (@r.xfrontend.xstage1.rloadp[i] + @r.xfrontend.xstage1.rloadn[i] + @r.xfrontend.xstage1.rbias[i])
  let stage2 = 1000 * (@r.xfrontend.xstage2.rloadp[i] + @r.xfrontend.xstage2.rloadn[i] + @r.xfrontend.xstage2.rbias[i])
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
  echo "$code  $&dc_db  $&peak_db  $&peak_ghz  $&boost  $cm_text  $stage1_text  $stage2_text"
end
.endc
.end
