edesel receiver datasheet
=========================

edesel receives 16 GBd NRZ through a board trace and connector of 14 dB at 8 GHz. The line is
terminated at two pads, equalised by two CTLE stages and sampled by four StrongARM slicers: even
and odd data on the data clock, even and odd edges on the edge clock a quarter period later. Both
clocks are picked from 16 phases of 8 GHz by two 16:1 phase-select muxes. A retiming rank brings
the four decisions onto one clock edge, and four 1:4 demuxes hand 16 bits at 2 GHz to the logic.
The design is a schematic on the predictive ASAP7 kit. No figure here comes from a drawn or
extracted layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - rscale, cscale
   * - tt_0p70v_25c
     - TT
     - 0.700 V
     - 25 °C
     - 1.0
   * - ss_0p665v_125c
     - SS
     - 0.665 V
     - 125 °C
     - 1.2
   * - ss_0p665v_m40c
     - SS
     - 0.665 V
     - -40 °C
     - 1.2
   * - ff_0p735v_m40c
     - FF
     - 0.735 V
     - -40 °C
     - 0.8

Every margin is repeated with all wire loads doubled (``wscale`` = 2). Device mismatch is not
applied in any figure of this datasheet yet.

Lane
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Errors / bits
     - CTLE eye height
     - CTLE eye width
     - Energy
     - Data code
     - CPU time
   * - tt_0p70v_25c
     - single
     - 0 / 144
     - 329.7 mVppd
     - 0.871 UI
     - 0.188 pJ/bit
     - 2
     - 1120 s
   * - tt_0p70v_25c
     - doubled
     - 0 / 144
     - 329.6 mVppd
     - 0.867 UI
     - 0.216 pJ/bit
     - 1
     - 1424 s
   * - ss_0p665v_125c
     - single
     - 0 / 144
     - 254.9 mVppd
     - 0.820 UI
     - 0.156 pJ/bit
     - 0
     - 1141 s
   * - ss_0p665v_125c
     - doubled
     - 0 / 144
     - 242.8 mVppd
     - 0.814 UI
     - 0.183 pJ/bit
     - 6
     - 1362 s
   * - ss_0p665v_m40c
     - single
     - 0 / 144
     - 363.1 mVppd
     - 0.790 UI
     - 0.143 pJ/bit
     - 1
     - 1187 s
   * - ss_0p665v_m40c
     - doubled
     - 0 / 144
     - 354.8 mVppd
     - 0.777 UI
     - 0.171 pJ/bit
     - 7
     - 1264 s
   * - ff_0p735v_m40c
     - single
     - 0 / 144
     - 310.7 mVppd
     - 0.888 UI
     - 0.241 pJ/bit
     - 3
     - 1296 s
   * - ff_0p735v_m40c
     - doubled
     - 0 / 144
     - 315.1 mVppd
     - 0.882 UI
     - 0.266 pJ/bit
     - 3
     - 1202 s

Every row comes from the lane bench of one sign-off run (``make check``), on the schematic with
junction estimates and wire loads, without mismatch or noise. 144 bits were compared at each
point, which shows that the lane works and proves no low error rate. The CPU time is ngspice's
analysis time of the three decks of the bench. At ff_0p735v_m40c with single wires the whole-lane
run stopped once at the channel's T line and was repeated at a 3 ps step limit (failure note
"Lane stopped at the channel's T line at the fast corner"). The pad common mode was 0.546 V at
typical, 0.519 V at both slow corners and 0.573 V at the fast corner. The whole sign-off run took
27 minutes on 8 cores and 191 CPU minutes.

With doubled wires the eye height falls by at most 12.1 mV (ss_0p665v_125c) and the eye width by
at most 0.013 UI (ss_0p665v_m40c), and the energy rises by 12 to 19 %. The return loss moves by at
most 0.3 dB and the largest phase step by at most 0.1 ps at the slow corners.

.. image:: plots/lane_ctle_eye.png

The plot is made by ``benches/lane/plot_eye.py`` from the CTLE output of the lane run at
ss_0p665v_125c with single wires.

The lane bench (``benches/lane/run.sh``) first runs the front end alone through the channel for
6 ns and folds its CTLE output at one UI, then runs the data mux alone at code 0 for the time of
its clock edge. The data code is the one of the 16 whose sampling instant (clock edge plus the
slicer's aperture delay at that corner) sees the largest vertical opening. The edge code is four
steps later, the trims are +0 and the boost code is 6, the tallest eye of the front end's eye bench
at typical. These codes are the bench's own until the logic finds them on the model. The whole
lane then runs from the pad level of the front end's operating point for 11.5 ns, 184 UI, and
the bits captured in ``din`` after 2.5 ns are compared with PRBS-7 at one alignment for the whole
window. Energy is the lane's own VDD current over the compared window times VDD and one UI. The
phase and code sources are fed from their own sources and are not counted.

Front end
---------

The boost code switches the degeneration of both stages. Boost is the gain at 8 GHz over the gain
at DC, from the AC bench (``make frontend-ac``) with four slicer inputs and 8 fF of wire per leg.

.. list-table::
   :header-rows: 1

   * - Boost code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Boost at 8 GHz, tt_0p70v_25c (dB)
     - -0.3
     - 0.5
     - 1.6
     - 2.7
     - 6.4
     - 8.2
     - 11.9
     - 14.4

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage current
     - Output common mode
     - Eye at the CTLE output, best code
     - Return loss, wscale 1 / 2
   * - tt_0p70v_25c
     - 1.36 mA
     - 0.538 V
     - 337 mVppd, 0.874 UI (code 6)
     - -14.0 / -13.7 dB
   * - ss_0p665v_125c
     - 1.07 mA
     - 0.512 V
     - 263 mVppd, 0.824 UI (code 6)
     - -11.4 / -11.1 dB
   * - ss_0p665v_m40c
     - 0.96 mA
     - 0.526 V
     - 401 mVppd, 0.868 UI (code 5)
     - -11.3 / -11.1 dB
   * - ff_0p735v_m40c
     - 1.81 mA
     - 0.562 V
     - 315 mVppd, 0.890 UI (code 6)
     - -14.8 / -14.6 dB

The eyes come from the front end's eye bench (``make frontend-eye``), 192 UI of PRBS-7 per code
with the last 144 UI folded. The return loss is the worst over all codes from 0.1 to 8 GHz, from
the return-loss bench (``benches/return_loss/run.sh``). At ss_0p665v_125c codes 6 and 7 compress
at 278 and 260 mVppd, below the 300 mVppd linear output of the plan.

Slicer
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
   * - Clock to q at 5 mV, worst (ps)
     - 27.9
     - 37.7
     - 35.8
     - 21.1
   * - Trim range at 0.55 V common mode (mV)
     - ±152.1
     - ±129.2
     - ±121.8
     - not run
   * - Largest trim step at 0.55 V common mode (mV)
     - 5.21
     - 4.39
     - 4.07
     - not run
   * - Aperture delay at the pins, rising / falling (ps)
     - 3.5 / 3.9
     - 4.1 / 4.3
     - 4.3 / 4.6
     - 2.6 / 3.1

The trim step misses the plan's 4 mV at every corner that was run, while the range is met; at
0.62 V common mode the step is met (3.91 mV) and the range is not (±114 mV). The figures come from
``benches/slicer/run.sh`` with the resolution, trim and aperture decks.

Phase-select mux
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Largest step
     - Short pulses
     - Worst duty cycle
     - Shortest period
     - Supply
   * - tt_0p70v_25c
     - doubled
     - 8.49 ps
     - 0
     - 51.2 %
     - 113.3 ps
     - 0.52 mA
   * - ss_0p665v_125c
     - single
     - 8.48 ps
     - 0
     - 51.4 %
     - 111.8 ps
     - 0.40 mA
   * - ss_0p665v_125c
     - doubled
     - 8.58 ps
     - 0
     - 49.0 %
     - 109.5 ps
     - 0.54 mA
   * - ss_0p665v_m40c
     - doubled
     - 8.42 ps
     - 0
     - 51.5 %
     - 111.6 ps
     - 0.51 mA
   * - ff_0p735v_m40c
     - single
     - 9.28 ps
     - 0
     - 51.6 %
     - 115.5 ps
     - 0.40 mA
   * - ff_0p735v_m40c
     - doubled
     - 8.70 ps
     - 0
     - 51.6 %
     - 114.6 ps
     - 0.51 mA

Every row comes from the phase-mux bench (``make phase-mux``) with the clipped-sine bench phases
and the three-inverter output buffer. The bench steps the select up and down through every code
and across the wrap. The shortest period is the one that holds a down step, at most 7.7 ps short
of 117.2 ps, within the 11 ps that the logic's timing allows. The sign-off run repeats the bench at
every corner.

Retiming, divider and demux
---------------------------

The retiming flip-flop has a clock to q of 17.9 / 13.8 ps at typical and 39.3 / 32.8 ps at
ss_0p665v_125c with doubled wires, where its 23.2 ps setup leaves a slicer that takes 40 ps no
margin before clk_dn. The demux bench (``benches/demux/run.sh``) captured 116 to 120 bits at each
corner with no error and divided correctly from four start states. The retimed bits reach the
demuxes with at least 32 ps of hold and 35 ps of setup margin in every case run.

Parts not built yet
-------------------

The logic, the model and the benches that use them are not built. The rules below are part of
their description, so that the parts are built to them.

offset_cal
   Calibration runs once after reset with the far end at electrical idle. Besides the check that
   the final code and its neighbour straddle half, the count of ones must be nearly all ones a few
   codes to one side of the final code and nearly all zeros a few codes to the other. Otherwise
   the line is reported as not idle, because on a live PRBS line the count stays just above half
   inside the eye and the search would end at its inner rail.

train_seq
   After ready, PRBS checker errors are ignored, because the host then sends payload. Loss of lock
   is judged from the phase detector's vote statistics, independent of the data, or retraining is
   started only by a register command. A retraining starts at acquisition and keeps the trims.

Model
   The model's offset(trim) is the slicer's own offset referred to its input, with the CTLE's
   measured idle level subtracted, because the pulse response already carries that idle level.
   Each trim code handed to the transistor lane is checked on transistors to leave at most 10 mV
   with the line idle.
