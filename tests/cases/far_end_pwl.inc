* far end in the form that prbs_pwl writes: two pwl legs behind 50 ohm
.subckt far_end outp outn
Vfarp sourcep 0 pwl(
+ 0p 0
+ 15p -0.4
+ 62.5p -0.4
+ 77.5p 0.4
+ 187.5p 0.4
+ 202.5p -0.4)
Vfarn sourcen 0 pwl(
+ 0p 0
+ 15p 0.4
+ 62.5p 0.4
+ 77.5p -0.4
+ 187.5p -0.4
+ 202.5p 0.4)
Rfarp sourcep outp 50
Rfarn sourcen outn 50
.ends far_end
