* prbs-7 seed 0x7f, 32 UI of prbs idle, 127 bits from UI 32
.subckt far_end outp outn
Vfarp sourcep 0 pwl(
+ 0p 0
+ 15p -0.4
+ 62.5p -0.4
+ 77.5p 0.4
+ 125p 0.4
+ 140p -0.4
+ 250p -0.4
+ 265p 0.4
+ 312.5p 0.4
+ 327.5p -0.4
+ 375p -0.4
+ 390p 0.4
+ 562.5p 0.4
+ 577.5p -0.4
+ 625p -0.4
+ 640p 0.4
+ 812.5p 0.4
+ 827.5p -0.4
+ 937.5p -0.4
+ 952.5p 0.4
+ 1062.5p 0.4
+ 1077.5p -0.4
+ 1187.5p -0.4
+ 1202.5p 0.4
+ 1250p 0.4
+ 1265p -0.4
+ 1312.5p -0.4
+ 1327.5p 0.4
+ 1375p 0.4
+ 1390p -0.4
+ 1437.5p -0.4
+ 1452.5p 0.4
+ 1500p 0.4
+ 1515p -0.4
+ 1562.5p -0.4
+ 1577.5p 0.4
+ 2000p 0.4
+ 2015p -0.4
+ 2375p -0.4
+ 2390p 0.4
+ 2437.5p 0.4
+ 2452.5p -0.4
+ 2750p -0.4
+ 2765p 0.4
+ 2875p 0.4
+ 2890p -0.4
+ 3125p -0.4
+ 3140p 0.4
+ 3187.5p 0.4
+ 3202.5p -0.4
+ 3250p -0.4
+ 3265p 0.4
+ 3312.5p 0.4
+ 3327.5p -0.4
+ 3500p -0.4
+ 3515p 0.4
+ 3750p 0.4
+ 3765p -0.4
+ 3875p -0.4
+ 3890p 0.4
+ 3937.5p 0.4
+ 3952.5p -0.4
+ 4125p -0.4
+ 4140p 0.4
+ 4187.5p 0.4
+ 4202.5p -0.4
+ 4250p -0.4
+ 4265p 0.4
+ 4375p 0.4
+ 4390p -0.4
+ 4500p -0.4
+ 4515p 0.4
+ 4687.5p 0.4
+ 4702.5p -0.4
+ 4750p -0.4
+ 4765p 0.4
+ 4812.5p 0.4
+ 4827.5p -0.4
+ 4875p -0.4
+ 4890p 0.4
+ 4937.5p 0.4
+ 4952.5p -0.4
+ 5062.5p -0.4
+ 5077.5p 0.4
+ 5375p 0.4
+ 5390p -0.4
+ 5437.5p -0.4
+ 5452.5p 0.4
+ 5500p 0.4
+ 5515p -0.4
+ 5750p -0.4
+ 5765p 0.4
+ 5937.5p 0.4
+ 5952.5p -0.4
+ 6125p -0.4
+ 6140p 0.4
+ 6187.5p 0.4
+ 6202.5p -0.4
+ 6312.5p -0.4
+ 6327.5p 0.4
+ 6375p 0.4
+ 6390p -0.4
+ 6500p -0.4
+ 6515p 0.4
+ 6625p 0.4
+ 6640p -0.4
+ 6687.5p -0.4
+ 6702.5p 0.4
+ 6812.5p 0.4
+ 6827.5p -0.4
+ 6875p -0.4
+ 6890p 0.4
+ 6937.5p 0.4
+ 6952.5p -0.4
+ 7000p -0.4
+ 7015p 0.4
+ 7125p 0.4
+ 7140p -0.4
+ 7187.5p -0.4
+ 7202.5p 0.4
+ 7437.5p 0.4
+ 7452.5p -0.4
+ 7500p -0.4
+ 7515p 0.4
+ 7625p 0.4
+ 7640p -0.4
+ 7812.5p -0.4
+ 7827.5p 0.4
+ 7937.5p 0.4
+ 7952.5p -0.4
+ 8000p -0.4
+ 8015p 0.4
+ 8062.5p 0.4
+ 8077.5p -0.4
+ 8187.5p -0.4
+ 8202.5p 0.4
+ 8250p 0.4
+ 8265p -0.4
+ 8312.5p -0.4
+ 8327.5p 0.4
+ 8500p 0.4
+ 8515p -0.4
+ 8562.5p -0.4
+ 8577.5p 0.4
+ 8750p 0.4
+ 8765p -0.4
+ 8875p -0.4
+ 8890p 0.4
+ 9000p 0.4
+ 9015p -0.4
+ 9125p -0.4
+ 9140p 0.4
+ 9187.5p 0.4
+ 9202.5p -0.4
+ 9250p -0.4
+ 9265p 0.4
+ 9312.5p 0.4
+ 9327.5p -0.4
+ 9375p -0.4
+ 9390p 0.4
+ 9437.5p 0.4
+ 9452.5p -0.4
+ 9500p -0.4
+ 9515p 0.4)
Vfarn sourcen 0 pwl(
+ 0p 0
+ 15p 0.4
+ 62.5p 0.4
+ 77.5p -0.4
+ 125p -0.4
+ 140p 0.4
+ 250p 0.4
+ 265p -0.4
+ 312.5p -0.4
+ 327.5p 0.4
+ 375p 0.4
+ 390p -0.4
+ 562.5p -0.4
+ 577.5p 0.4
+ 625p 0.4
+ 640p -0.4
+ 812.5p -0.4
+ 827.5p 0.4
+ 937.5p 0.4
+ 952.5p -0.4
+ 1062.5p -0.4
+ 1077.5p 0.4
+ 1187.5p 0.4
+ 1202.5p -0.4
+ 1250p -0.4
+ 1265p 0.4
+ 1312.5p 0.4
+ 1327.5p -0.4
+ 1375p -0.4
+ 1390p 0.4
+ 1437.5p 0.4
+ 1452.5p -0.4
+ 1500p -0.4
+ 1515p 0.4
+ 1562.5p 0.4
+ 1577.5p -0.4
+ 2000p -0.4
+ 2015p 0.4
+ 2375p 0.4
+ 2390p -0.4
+ 2437.5p -0.4
+ 2452.5p 0.4
+ 2750p 0.4
+ 2765p -0.4
+ 2875p -0.4
+ 2890p 0.4
+ 3125p 0.4
+ 3140p -0.4
+ 3187.5p -0.4
+ 3202.5p 0.4
+ 3250p 0.4
+ 3265p -0.4
+ 3312.5p -0.4
+ 3327.5p 0.4
+ 3500p 0.4
+ 3515p -0.4
+ 3750p -0.4
+ 3765p 0.4
+ 3875p 0.4
+ 3890p -0.4
+ 3937.5p -0.4
+ 3952.5p 0.4
+ 4125p 0.4
+ 4140p -0.4
+ 4187.5p -0.4
+ 4202.5p 0.4
+ 4250p 0.4
+ 4265p -0.4
+ 4375p -0.4
+ 4390p 0.4
+ 4500p 0.4
+ 4515p -0.4
+ 4687.5p -0.4
+ 4702.5p 0.4
+ 4750p 0.4
+ 4765p -0.4
+ 4812.5p -0.4
+ 4827.5p 0.4
+ 4875p 0.4
+ 4890p -0.4
+ 4937.5p -0.4
+ 4952.5p 0.4
+ 5062.5p 0.4
+ 5077.5p -0.4
+ 5375p -0.4
+ 5390p 0.4
+ 5437.5p 0.4
+ 5452.5p -0.4
+ 5500p -0.4
+ 5515p 0.4
+ 5750p 0.4
+ 5765p -0.4
+ 5937.5p -0.4
+ 5952.5p 0.4
+ 6125p 0.4
+ 6140p -0.4
+ 6187.5p -0.4
+ 6202.5p 0.4
+ 6312.5p 0.4
+ 6327.5p -0.4
+ 6375p -0.4
+ 6390p 0.4
+ 6500p 0.4
+ 6515p -0.4
+ 6625p -0.4
+ 6640p 0.4
+ 6687.5p 0.4
+ 6702.5p -0.4
+ 6812.5p -0.4
+ 6827.5p 0.4
+ 6875p 0.4
+ 6890p -0.4
+ 6937.5p -0.4
+ 6952.5p 0.4
+ 7000p 0.4
+ 7015p -0.4
+ 7125p -0.4
+ 7140p 0.4
+ 7187.5p 0.4
+ 7202.5p -0.4
+ 7437.5p -0.4
+ 7452.5p 0.4
+ 7500p 0.4
+ 7515p -0.4
+ 7625p -0.4
+ 7640p 0.4
+ 7812.5p 0.4
+ 7827.5p -0.4
+ 7937.5p -0.4
+ 7952.5p 0.4
+ 8000p 0.4
+ 8015p -0.4
+ 8062.5p -0.4
+ 8077.5p 0.4
+ 8187.5p 0.4
+ 8202.5p -0.4
+ 8250p -0.4
+ 8265p 0.4
+ 8312.5p 0.4
+ 8327.5p -0.4
+ 8500p -0.4
+ 8515p 0.4
+ 8562.5p 0.4
+ 8577.5p -0.4
+ 8750p -0.4
+ 8765p 0.4
+ 8875p 0.4
+ 8890p -0.4
+ 9000p -0.4
+ 9015p 0.4
+ 9125p 0.4
+ 9140p -0.4
+ 9187.5p -0.4
+ 9202.5p 0.4
+ 9250p 0.4
+ 9265p -0.4
+ 9312.5p -0.4
+ 9327.5p 0.4
+ 9375p 0.4
+ 9390p -0.4
+ 9437.5p -0.4
+ 9452.5p 0.4
+ 9500p 0.4
+ 9515p -0.4)
Rfarp sourcep outp 50
Rfarn sourcen outn 50
.ends far_end
