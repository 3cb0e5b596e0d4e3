* isolated 1 UI pulse at UI 32 of 64
.subckt far_end outp outn
Vfarp sourcep 0 pwl(
+ 0p 0
+ 2000p 0
+ 2015p 0.4
+ 2062.5p 0.4
+ 2077.5p 0)
Vfarn sourcen 0 pwl(
+ 0p 0
+ 2000p 0
+ 2015p -0.4
+ 2062.5p -0.4
+ 2077.5p 0)
Rfarp sourcep outp 50
Rfarn sourcen outn 50
.ends far_end
