# Front end: boost and linear output lost with low passives

The specification lets the resistors and capacitors spread by 20 % either way independently of
the devices. With every resistor and capacitor at 0.8 of nominal, the front end misses two of its
block budgets: 0 to at least 12 dB of boost at 8 GHz over the codes, and at least 300 mVppd of
linear output. The locked corners pair slow devices with 1.2 and fast devices with 0.8, and meet
both.

| Conditions | Boost at 8 GHz, code 7 | Peak over DC, code 7 | Linear output, worst code | Stage 1, stage 2 current |
|---|---|---|---|---|
| ss_0p665v_125c, rscale = cscale = 0.8 | 8.82 dB | 9.3 dB at 13.4 GHz | 233.5 mVppd (code 7) | 1.48, 1.43 mA |
| ss_0p665v_m40c, rscale = cscale = 0.8 | 11.12 dB | 11.9 dB at 15.0 GHz | 279.2 mVppd (code 7) | 1.39, 1.33 mA |
| ff_0p735v_m40c at 0.665 V and 125 °C, 0.8 | 11.83 dB | 12.7 dB at 15.0 GHz | 301.4 mVppd (code 7) | 1.82, 1.62 mA |
| ss_0p665v_m40c as locked, 1.2 | 15.91 dB | 16.0 dB at 8.4 GHz | 365.6 mVppd (code 7) | 1.05, 0.94 mA |

The figures come from the schematic with single wires, `frontend_ac` and `frontend_linearity`
(boost is the worse of the two held clock levels). At ss_0p665v_125c with 0.8 passives codes 4
to 7 all compress below 300 mVppd (291.4, 281.7, 251.6 and 233.5 mVppd). The front-end eye
bench, run with codes 5 to 7, still gave 180.8 mVppd and 0.918 UI there, 255.0 mVppd and
0.892 UI at ss_0p665v_m40c with 0.8 passives and 251.5 mVppd and 0.883 UI at the fast and hot
crossing, well above the specification's 60 mVppd and 0.35 UI at the CTLE output. The lane was
not run at these crossings. Code 7 was the best code in all three, and it is the last one, so
the logic's boost search has no code left above it.

Reproduce with

    signoff sim benches/ctle/benches.toml frontend_ac -j 1 --corner ss_0p665v_125c --at rscale=0.8 --at cscale=0.8 --out build/sim/crossed-frontend_ac-ss_125c_rc0p8
    signoff sim benches/ctle/benches.toml frontend_linearity -j 1 --corner ss_0p665v_125c --at rscale=0.8 --at cscale=0.8 --out build/sim/crossed-frontend_linearity-ss_125c_rc0p8

## Cause

The degeneration zero of each stage sits at 1/(Rdegen Cboost), and R and C move together in
these runs, so the zero moves with their product, which spans 0.64 to 1.44 of nominal over the
specified range. At 0.64 the peak of code 7 moves from about 8.4 GHz to 13 to 15 GHz, and 8 GHz
falls on its rising slope. At the locked ff_0p735v_m40c, with the same 0.64, cold fast devices
make up for it with a large gm times degeneration (15.5 dB at code 7 in the front-end bench
README), but slow devices, or fast devices hot at low supply, do not.

The DC gain falls as well: 0.5 dB at code 0 at ss_0p665v_125c with 0.8 passives, against 4.0 dB
with 1.2. The tails follow (VDD - Vgs) / Rbias, so 20 % less resistance gives about 28 % more
current (1.48 against 1.15 mA in the first stage), while gm rises more slowly than the current
and the load and degeneration resistors shrink by 20 %. The peak over DC, which follows gm times
the degeneration, drops to 9.3 dB. A lower gain at code 7 means a larger swing at the first
stage's input and at the interstage for the same output, which is where the front end
compressed before (failure note "More tail current reduced the linear output at high boost").
The runs here do not show which stage compresses first.

## Proposed fix, not tried

- Bias both tails from a constant-gm reference built with the same resistor type, so that gm
  tracks 1/R and gm times the load and degeneration holds over the resistor spread and
  temperature. The load drop then no longer follows a fixed resistor ratio, so the output common
  mode must be checked again against the slicer window, and the current at ff_0p735v_m40c against
  the 2 mA a stage.
- Give the capacitor bank a fourth bit (a 256 fF branch, b3) so that the boost search can reach
  12 dB at 8 GHz when R times C is 0.64 of nominal. The boost field of the logic grows by one bit.
- Check both with `frontend_ac`, `frontend_linearity` and the eye bench at the locked corners and
  at ss_0p665v_125c and ss_0p665v_m40c with rscale = cscale = 0.8, then rerun the return loss,
  whose worst point at the slow corners is code 7.
