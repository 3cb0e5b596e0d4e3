Crossed corners
---------------

The locked corners pair slow devices with resistors and capacitors 20 % high and fast devices
with both 20 % low. The specification's ranges (0.70 V ±5 %, -40 to 125 °C, slow, typical and
fast devices, passives ±20 %) also allow the pairings below, and each block's shortest design
bench was run at them. They are not part of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - rscale, cscale
     - Run folder suffix
   * - slow and cold (locked corner ss_0p665v_m40c)
     - SS
     - 0.665 V
     - -40 °C
     - 1.2
     - ``ss_m40c``
   * - fast and hot at low supply
     - FF
     - 0.665 V
     - 125 °C
     - 0.8
     - ``ff_0p665v_125c``
   * - slow devices, low passives, hot
     - SS
     - 0.665 V
     - 125 °C
     - 0.8
     - ``ss_125c_rc0p8``
   * - slow devices, low passives, cold
     - SS
     - 0.665 V
     - -40 °C
     - 0.8
     - ``ss_m40c_rc0p8``
   * - fast devices, high passives
     - FF
     - 0.735 V
     - -40 °C
     - 1.2
     - ``ff_m40c_rc1p2``

Each crossing is a locked corner with ``signoff sim --at`` settings, for example ``--corner
ff_0p735v_m40c --at vdd=0.665 --at temp=125`` for the fast and hot one. The corner header of each
run folder was checked to load the corner's model file and to carry the ``.temp``, ``vdd``,
``rscale`` and ``cscale`` given. ``retime_ff``, ``clkdiv4`` and ``demux14`` contain no resistor,
and ``signoff sim`` refuses an ``rscale`` that a deck never uses, so their benches took
``cscale`` alone at the passive crossings.

Benches
~~~~~~~

Every figure comes from the schematic with junction estimates and wire loads, without mismatch
or noise (so no seed applies), from one ``signoff sim`` run of one bench at one crossing into
``build/sim/crossed-<bench>-<crossing>/``. Wire loads are single (``wscale`` = 1), except that
``return_loss`` and the fast and hot ``phase_mux`` run also ran at ``wscale`` = 2, because the
sign-off configuration holds a doubled-wire row on their figures. CPU seconds are the user and
system time of the whole ``signoff sim`` run, both wire loads where there are two, on 8 cores
shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows and budgets it covers
     - Simulated in one run
   * - rx_term
     - ``return_loss`` (sign-off configuration)
     - differential return loss to 8 GHz, at most -10 dB, every boost code, clocks held low and
       high
     - AC analysis, 159 points from 0.1 to 8 GHz for each code and clock level
   * - ctle_stage (front end)
     - ``frontend_ac``, ``frontend_linearity`` (front-end benches); ``frontend_eye`` with codes
       5 to 7 at the three crossings that missed the boost
     - boost at 8 GHz of 0 to at least 12 dB over the codes, at most 2 mA a stage, at least
       300 mVppd linear output; eye at the CTLE output of at least 60 mVppd and 0.35 UI
     - operating point and AC analysis at 40 points a decade from 10 MHz to 40 GHz, DC sweep of
       801 points a code, and 192 UI of PRBS-7 a code with the last 144 UI folded
   * - slicer
     - ``slicer_resolution``, ``slicer_trim`` with 22 codes (slicer benches)
     - 5 mV resolved within 40 ps; trim range at least ±120 mV, step at most 4 mV, monotonic
     - 6 decisions, and 10 bisection runs a code judged on one decision each
   * - phase_mux16 with clock_buffer
     - ``phase_mux`` with the data-mux load (sign-off configuration)
     - largest step at most 11 ps, no short or missing pulse, duty cycle 50 ± 3 %, at most
       1.5 mA
     - 32 code steps in 15.37 ns (about 123 periods of 8 GHz)
   * - retime_ff
     - ``retime_ff`` (clocking benches)
     - no failed capture or unfinished run
     - 21 runs of 1.25 ns with two captures each
   * - clkdiv4 and demux14
     - ``demux`` (clocking benches)
     - no bit error, failed start state or unfinished run
     - 16 ns with 116 or 120 bits compared, 3 more start states and 8 launch runs of 2.5 ns

The clock buffer and the divider have no bench of their own. The buffer sits in the load of the
phase-mux bench, and the demux bench drives clkdiv4 from ideal clocks.

Results
~~~~~~~

Boost is the worse of the two held clock levels. Resolution is the slower of q rising and q
falling. The 40 ps resolution and the 11 ps phase step are stated for the slow corners and are
judged here at every crossing. The block budgets are those of the edesel receiver architecture,
section Analog blocks.

.. csv-table::
   :header-rows: 1
   :widths: 10 12 12 20 14 12 7 22 6

   Block, Bench, Crossing, Row, Figure, Limit, Result, Run folder, CPU (s)
   rx_term, return_loss, ss_m40c, return loss (wscale 1; 2), -11.32; -11.06 dB, at most -10 dB, met, sign-off run 3f5ac09, 
   rx_term, return_loss, ff_0p665v_125c, return loss (wscale 1; 2), -14.79; -14.60 dB, at most -10 dB, met, crossed-return_loss-ff_0p665v_125c, 158
   rx_term, return_loss, ss_125c_rc0p8, return loss (wscale 1; 2), -14.84; -14.65 dB, at most -10 dB, met, crossed-return_loss-ss_125c_rc0p8, 112
   rx_term, return_loss, ss_m40c_rc0p8, return loss (wscale 1; 2), -14.83; -14.64 dB, at most -10 dB, met, crossed-return_loss-ss_m40c_rc0p8, 111
   rx_term, return_loss, ff_m40c_rc1p2, return loss (wscale 1; 2), -11.22; -10.96 dB, at most -10 dB, met, crossed-return_loss-ff_m40c_rc1p2, 94
   front end, frontend_ac, ss_m40c, "boost at 8 GHz, code 0; code 7", -0.50; 15.91 dB, 0; at least 12 dB, met, crossed-frontend_ac-ss_m40c, 37
   front end, frontend_ac, ss_m40c, "stage 1; stage 2 current", 1.05; 0.94 mA, at most 2 mA, met, crossed-frontend_ac-ss_m40c, 37
   front end, frontend_ac, ff_0p665v_125c, "boost at 8 GHz, code 0; code 7", -0.20; 11.83 dB, 0; at least 12 dB, **missed**, crossed-frontend_ac-ff_0p665v_125c, 69
   front end, frontend_ac, ff_0p665v_125c, "stage 1; stage 2 current", 1.82; 1.62 mA, at most 2 mA, met, crossed-frontend_ac-ff_0p665v_125c, 69
   front end, frontend_ac, ss_125c_rc0p8, "boost at 8 GHz, code 0; code 7", -0.16; 8.82 dB, 0; at least 12 dB, **missed**, crossed-frontend_ac-ss_125c_rc0p8, 55
   front end, frontend_ac, ss_125c_rc0p8, "stage 1; stage 2 current", 1.48; 1.43 mA, at most 2 mA, met, crossed-frontend_ac-ss_125c_rc0p8, 55
   front end, frontend_ac, ss_m40c_rc0p8, "boost at 8 GHz, code 0; code 7", -0.17; 11.12 dB, 0; at least 12 dB, **missed**, crossed-frontend_ac-ss_m40c_rc0p8, 42
   front end, frontend_ac, ss_m40c_rc0p8, "stage 1; stage 2 current", 1.39; 1.33 mA, at most 2 mA, met, crossed-frontend_ac-ss_m40c_rc0p8, 42
   front end, frontend_ac, ff_m40c_rc1p2, "boost at 8 GHz, code 0; code 7", -0.61; 20.53 dB, 0; at least 12 dB, met, crossed-frontend_ac-ff_m40c_rc1p2, 41
   front end, frontend_ac, ff_m40c_rc1p2, "stage 1; stage 2 current", 1.45; 1.23 mA, at most 2 mA, met, crossed-frontend_ac-ff_m40c_rc1p2, 41
   front end, frontend_linearity, ss_m40c, "linear output, worst code (7)", 365.6 mVppd, at least 300 mVppd, met, crossed-frontend_linearity-ss_m40c, 60
   front end, frontend_linearity, ff_0p665v_125c, "linear output, worst code (7)", 301.4 mVppd, at least 300 mVppd, met, crossed-frontend_linearity-ff_0p665v_125c, 63
   front end, frontend_linearity, ss_125c_rc0p8, "linear output, worst code (7)", 233.5 mVppd, at least 300 mVppd, **missed**, crossed-frontend_linearity-ss_125c_rc0p8, 80
   front end, frontend_linearity, ss_m40c_rc0p8, "linear output, worst code (7)", 279.2 mVppd, at least 300 mVppd, **missed**, crossed-frontend_linearity-ss_m40c_rc0p8, 79
   front end, frontend_linearity, ff_m40c_rc1p2, "linear output, worst code (7)", 481.4 mVppd, at least 300 mVppd, met, crossed-frontend_linearity-ff_m40c_rc1p2, 65
   front end, frontend_eye, ss_125c_rc0p8, "eye height; width, best code (7)", 180.8 mVppd; 0.918 UI, at least 60 mVppd; 0.35 UI, met, crossed-frontend_eye-ss_125c_rc0p8, 435
   front end, frontend_eye, ss_m40c_rc0p8, "eye height; width, best code (7)", 255.0 mVppd; 0.892 UI, at least 60 mVppd; 0.35 UI, met, crossed-frontend_eye-ss_m40c_rc0p8, 503
   front end, frontend_eye, ff_0p665v_125c, "eye height; width, best code (7)", 251.5 mVppd; 0.883 UI, at least 60 mVppd; 0.35 UI, met, crossed-frontend_eye-ff_0p665v_125c, 492
   slicer, slicer_resolution, ss_m40c, resolution at 5 mV, 35.66 ps, at most 40 ps, met, crossed-slicer_resolution-ss_m40c, 10
   slicer, slicer_resolution, ff_0p665v_125c, resolution at 5 mV, 25.55 ps, at most 40 ps, met, crossed-slicer_resolution-ff_0p665v_125c, 9
   slicer, slicer_resolution, ss_125c_rc0p8, resolution at 5 mV, 35.14 ps, at most 40 ps, met, crossed-slicer_resolution-ss_125c_rc0p8, 7
   slicer, slicer_resolution, ss_m40c_rc0p8, resolution at 5 mV, 33.29 ps, at most 40 ps, met, crossed-slicer_resolution-ss_m40c_rc0p8, 10
   slicer, slicer_resolution, ff_m40c_rc1p2, resolution at 5 mV, 22.38 ps, at most 40 ps, met, crossed-slicer_resolution-ff_m40c_rc1p2, 10
   slicer, slicer_trim, ff_0p665v_125c, trim range, ±161.4 mV, at least ±120 mV, met, crossed-slicer_trim-ff_0p665v_125c, 470
   slicer, slicer_trim, ff_0p665v_125c, largest trim step, 5.74 mV, at most 4 mV, **missed**, crossed-slicer_trim-ff_0p665v_125c, 470
   slicer, slicer_trim, ff_0p665v_125c, monotonic, yes, yes, met, crossed-slicer_trim-ff_0p665v_125c, 470
   slicer, slicer_trim, ss_125c_rc0p8, trim range, ±146.2 mV, at least ±120 mV, met, crossed-slicer_trim-ss_125c_rc0p8, 447
   slicer, slicer_trim, ss_125c_rc0p8, largest trim step, 5.05 mV, at most 4 mV, **missed**, crossed-slicer_trim-ss_125c_rc0p8, 447
   slicer, slicer_trim, ss_125c_rc0p8, monotonic, yes, yes, met, crossed-slicer_trim-ss_125c_rc0p8, 447
   slicer, slicer_trim, ss_m40c_rc0p8, trim range, ±132.6 mV, at least ±120 mV, met, crossed-slicer_trim-ss_m40c_rc0p8, 455
   slicer, slicer_trim, ss_m40c_rc0p8, largest trim step, 4.56 mV, at most 4 mV, **missed**, crossed-slicer_trim-ss_m40c_rc0p8, 455
   slicer, slicer_trim, ss_m40c_rc0p8, monotonic, yes, yes, met, crossed-slicer_trim-ss_m40c_rc0p8, 455
   slicer, slicer_trim, ff_m40c_rc1p2, trim range, ±169.2 mV, at least ±120 mV, met, crossed-slicer_trim-ff_m40c_rc1p2, 391
   slicer, slicer_trim, ff_m40c_rc1p2, largest trim step, 5.86 mV, at most 4 mV, **missed**, crossed-slicer_trim-ff_m40c_rc1p2, 391
   slicer, slicer_trim, ff_m40c_rc1p2, monotonic, yes, yes, met, crossed-slicer_trim-ff_m40c_rc1p2, 391
   phase_mux16, phase_mux, ss_m40c, "largest step (wscale 1; 2)", 7.82; 8.01 ps, at most 11 ps, met, sign-off run 3f5ac09 (3.906 ps grid), 
   phase_mux16, phase_mux, ff_0p665v_125c, "largest step (wscale 1; 2)", 8.67; 8.56 ps, at most 11 ps, met, crossed-phase_mux-ff_0p665v_125c, 511
   phase_mux16, phase_mux, ff_0p665v_125c, "short pulses; worst duty cycle; supply (wscale 1)", 0; 51.68 %; 0.434 mA, "0; 50 ± 3 %; at most 1.5 mA", met, crossed-phase_mux-ff_0p665v_125c, 511
   phase_mux16, phase_mux, ff_0p665v_125c, "short pulses; worst duty cycle; supply (wscale 2)", 0; 51.43 %; 0.540 mA, "0; 50 ± 3 %; at most 1.5 mA", met, crossed-phase_mux-ff_0p665v_125c, 511
   phase_mux16, phase_mux, ss_125c_rc0p8, largest step, 8.34 ps, at most 11 ps, met, crossed-phase_mux-ss_125c_rc0p8, 211
   phase_mux16, phase_mux, ss_125c_rc0p8, "short pulses; worst duty cycle; supply", 0; 51.33 %; 0.377 mA, "0; 50 ± 3 %; at most 1.5 mA", met, crossed-phase_mux-ss_125c_rc0p8, 211
   phase_mux16, phase_mux, ss_m40c_rc0p8, largest step, 8.92 ps, at most 11 ps, met, crossed-phase_mux-ss_m40c_rc0p8, 212
   phase_mux16, phase_mux, ss_m40c_rc0p8, "short pulses; worst duty cycle; supply", 0; 51.85 %; 0.339 mA, "0; 50 ± 3 %; at most 1.5 mA", met, crossed-phase_mux-ss_m40c_rc0p8, 212
   phase_mux16, phase_mux, ff_m40c_rc1p2, largest step, 9.73 ps, at most 11 ps, met, crossed-phase_mux-ff_m40c_rc1p2, 254
   phase_mux16, phase_mux, ff_m40c_rc1p2, "short pulses; worst duty cycle; supply", 0; 51.66 %; 0.499 mA, "0; 50 ± 3 %; at most 1.5 mA", met, crossed-phase_mux-ff_m40c_rc1p2, 254
   retime_ff, retime_ff, ss_m40c, failed checks, 0, 0, met, crossed-retime_ff-ss_m40c, 25
   retime_ff, retime_ff, ff_0p665v_125c, failed checks, 0, 0, met, crossed-retime_ff-ff_0p665v_125c, 23
   retime_ff, retime_ff, ss_125c_rc0p8 (cscale only), failed checks, 0, 0, met, crossed-retime_ff-ss_125c_rc0p8, 36
   retime_ff, retime_ff, ss_m40c_rc0p8 (cscale only), failed checks, 0, 0, met, crossed-retime_ff-ss_m40c_rc0p8, 35
   retime_ff, retime_ff, ff_m40c_rc1p2 (cscale only), failed checks, 0, 0, met, crossed-retime_ff-ff_m40c_rc1p2, 35
   clkdiv4 and demux14, demux, ff_0p665v_125c, "failed checks; bit errors", 0; 0 of 116, 0, met, crossed-demux-ff_0p665v_125c, 580
   clkdiv4 and demux14, demux, ss_125c_rc0p8 (cscale only), "failed checks; bit errors", 0; 0 of 120, 0, met, crossed-demux-ss_125c_rc0p8, 610
   clkdiv4 and demux14, demux, ff_m40c_rc1p2 (cscale only), "failed checks; bit errors", 0; 0 of 116, 0, met, crossed-demux-ff_m40c_rc1p2, 531
   clkdiv4 and demux14, demux, ss_m40c_rc0p8 (cscale only), "failed checks; bit errors", 0; 0 of 120, 0, met, crossed-demux-ss_m40c_rc0p8, 520

The two slow-corner runs of ``return_loss`` and ``phase_mux`` at ss_0p665v_m40c are those of the
last sign-off run, as listed in the front-end and phase-mux chapters, and were not repeated. The
slicer trim and the demux bench were run there during design (chapters Slicer and Clock buffer,
retiming, divider and demux) and were not repeated either. The other ss_m40c rows are new runs
on the current cells. The ``phase_mux`` runs at the other crossings were made on the bench's
earlier deck with a 5 ps step limit, which overstated the largest step by about 0.4 ps against the
present 3.906 ps grid, so their step figures err on the high side.

Timing of the clocking cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clocking benches also give the timing that the lane's margins are built from. The passing
launch is bisected to 6.25 ps. Taken as in the demux chapter, against a lane launch from the
faster retime_ff clk-to-q to 40 ps, it leaves at least 41.25 ps of setup and 40.9 ps of hold at
every crossing run, against the 15 ps of the architecture.

.. list-table::
   :header-rows: 1

   * - Crossing
     - retime_ff clk-to-q rise, fall (ps)
     - Setup, hold (ps)
     - demux c4 delay (ps)
     - Passing launch (ps)
   * - ss_m40c
     - 22.8, 18.4
     - 17.2, -3.5
     - not run here
     - not run here
   * - ff_0p665v_125c
     - 15.5, 11.3
     - 13.8, -3.9
     - 37.9
     - -37.5 to 81.25
   * - ss_125c_rc0p8
     - 21.9, 15.9
     - 18.6, -4.6
     - 52.2
     - -25.0 to 87.5
   * - ss_m40c_rc0p8
     - 19.2, 14.6
     - 16.3, -3.8
     - 44.7
     - -31.25 to 81.25
   * - ff_m40c_rc1p2
     - 14.7, 11.9
     - 11.9, -3.0
     - 33.1
     - -37.5 to 81.25

Findings
~~~~~~~~

The front end misses two block budgets where passives are low and devices are slow, or fast but
hot at low supply. The boost at 8 GHz of code 7 falls to 8.82 dB at ss_0p665v_125c with 0.8
passives, 11.12 dB at ss_0p665v_m40c with 0.8 and 11.83 dB at the fast and hot crossing, against
at least 12 dB. The linear output falls to 233.5 and 279.2 mVppd at the two slow crossings with
0.8 passives, against at least 300 mVppd. The degeneration zero follows the product of R and C,
so the peak of code 7 moves from about 8.4 GHz to 13 to 15 GHz, and the DC gain falls with the
resistors. At the three crossings that miss the boost, the front-end eye bench still measured
180.8 to 255.0 mVppd and 0.883 to 0.918 UI at the CTLE output, well above the specification's
60 mVppd and 0.35 UI, but at code 7, the top code, in every case. The lane itself was not run
there. The cause and a proposed fix are in the failure note "Front end: boost and linear
output lost with low passives".

The slicer trim misses its 4 mV step at every crossing (4.56 to 5.86 mV), as it does at every
locked corner, and meets its range (±132.6 mV at least) and monotonicity. The crossed figures stay
within 1 mV of the locked corners' spread (failure note "Slicer: trim step over 4 mV at the
crossed corners"). The resolution is at most 35.66 ps, at the slow and cold corner.

Every other row and budget run here was met, including the return loss, whose worst crossing is
the fast devices with 1.2 passives (-11.22 dB, and -10.96 dB with doubled wires), close to the
slow locked corners (-11.32 and -11.06 dB at ss_0p665v_m40c).

Not run
~~~~~~~

The lane and model benches, the slicer aperture and supply benches, the front-end eye at codes 0
to 4 or at the two crossings that met the boost, and doubled wires beyond the runs noted above
were not run at any crossing.
