edesel receiver datasheet
=========================

edesel receives 16 GBd NRZ through a board trace and connector of 14 dB at 8 GHz. The line is
terminated at two pads, equalised by two CTLE stages and sampled by four StrongARM slicers: even
and odd data on the data clock, even and odd edges on the edge clock a quarter period later. Both
clocks are picked from 16 phases of 8 GHz by two 16:1 phase-select muxes. The data clock reaches
the retiming rank and the clock divider through a clock buffer, and an identical buffer loads the
edge clock. The retiming rank brings the four decisions onto one clock edge, and four 1:4 demuxes
hand 16 bits at 2 GHz to the logic. The logic closes the data loop through the two phase codes,
trims the slicers, sets the boost code and trains the link.

The analog lane is a schematic on the predictive ASAP7 kit, and the logic is synthesisable
SystemVerilog. No analog figure here comes from a drawn or extracted layout. The routed logic is
timed on its extracted layout (chapter Logic, section Routed logic).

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

Every block figure in this datasheet comes from the schematic, with junction estimates and wire
loads, and names the bench, corner and wire load that made it. ``wscale`` = 1 is the estimated
wiring, and ``wscale`` = 2 doubles every wire load. No block figure carries device mismatch except
the slicer offset over mismatch seeds (chapter Slicer), and ngspice's transient devices add no
noise.

Ports of the IP
---------------

The IP is the analog lane (``rx_lane``) and the logic (``rx_core``). The pins of the lane are
listed below with the logic port that each one meets. The ports of the logic are listed in the
chapter Logic, section Ports.

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Pin
     - Direction
     - Connects to
     - Function and load
   * - padp, padn
     - in
     - board channel, behind its 100 nF coupling capacitors
     - Line input. 100 ohm differential termination, 150 fF of pad and ESD and 6 fF of wire a
       leg. The termination tap sets the pad common mode (0.490 V at typical).
   * - ph0 to ph15
     - in
     - 16 clock phases, from the testbench until the multiphase clock loop
       is built
     - 8 GHz, ph(k) rising k x 7.8125 ps after ph0, full swing. Each phase drives both muxes
       and 12 fF of wire. The benches drive them with 10 ps edges (10 to 90 %) through 100 ohm.
   * - sd0 to sd3
     - in
     - sel_data[0] to sel_data[3]
     - Gray code of the data-clock phase, static CMOS levels, at most one step per 500 ps.
   * - se0 to se3
     - in
     - sel_edge[0] to sel_edge[3]
     - Gray code of the edge-clock phase, four codes after the data code.
   * - b0, b1, b2
     - in
     - boost[0] to boost[2]
     - CTLE boost code of both stages, b2 the most significant, static CMOS levels.
   * - cos0 to cos6
     - in
     - cos[0] to cos[6]
     - Common offset code of the CTLE output, offset binary (64 near zero trim, a higher code
       raises outp against outn). Static CMOS levels. Each pin drives a 15 kohm ladder leg
       directly and, on the complementary ladder, one inverter, and the trim's steps are given
       for a driver of 100 ohm (chapter Front end, section Common offset trim).
   * - td0_0 to td0_6, td1_0 to td1_6,
       te0_0 to te0_6, te1_0 to te1_6
     - in
     - trim_d0, trim_d1, trim_e0 and trim_e1, bit k on pin _k
     - Trim level of the d0, d1, e0 and e1 slicer, offset binary from 0 to 127 (64 near zero
       trim, a higher level lowers the flip). Static CMOS levels. Each pin drives a 100 kohm
       ladder leg and, on the complementary ladder, one inverter.
   * - din0 to din15
     - out
     - din[0] to din[15]
     - d0 on din0 to din3, d1 on din4 to din7, e0 on din8 to din11 and e1 on din12 to din15,
       the oldest bit on the lowest pin of each group, all launched on c2p falling. 20 fF of wire
       each.
   * - c2p
     - out
     - clk_2g
     - 2 GHz from clkdiv4. 8 fF of wire to the demuxes and 20 fF more to the logic.
   * - c2n
     - out
     - none
     - Complement of c2p, 8 fF of wire to the demuxes.
   * - clk_dp, clk_dn
     - out
     - testbench only
     - Data-mux outputs, brought out for the lane's clock measurements. Each carries one
       slicer, one clock_buffer input and 6 fF of wire.
   * - vdd, vss
     - supply
     -
     - 0.70 V ± 5 % and ground, one supply for every analog block.

Start-up sequence
-----------------

After power-up the board's coupling capacitors start empty and charge through the termination tap,
so the pad common mode reaches the tap with the time constant of the tap's resistance and both
capacitors: 6 kohm parallel to 14 kohm, plus 25 ohm of the termination's two halves and 25 ohm of
a far end of 50 ohm a leg, times 200 nF. That is 0.85 ms at typical, 1.02 ms at both slow
corners, where the IP's resistors are 20 % higher, and 0.68 ms at the fast corner. From a far end
idling at 0 V the pad common mode comes within 1 mV of the tap after ln(tap voltage / 1 mV), about
6.2 time constants: 5.3 ms at typical, 6.3 ms at both slow corners and 4.3 ms at the fast corner.
rst_n must therefore be held (or, with CTRL.auto_train clear, CTRL.train delayed) until the pad
common mode has settled to the tap, at least 6.5 ms after the supply has reached its level with
the board's 100 nF capacitors, and longer in proportion to larger ones. A calibration before then
trims the front end at another bias, and every restart below keeps those trims. These times are
computed from the time constant; no transient of the start-up is among the project's benches.

After reset the logic trains the link by itself. With CTRL.auto_train set, its reset value, the
training starts on the first word after reset and passes the states below in order. STATUS[2:0]
gives the state. A word is one clk_word cycle (2 ns), and every time-out counts words from the
entry to its state. The registers are described in the chapter Logic, section Registers.

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 18 24

   * - State (STATUS code)
     - Far end sends
     - Ends
     - Time-out register, reset value
     - Typical duration
   * - reset (0)
     - idle
     - rst_n released. The c2 logic leaves reset through its own two-flop synchroniser and the
       word logic two word cycles later. A training then starts on the first word, or on
       CTRL.train when CTRL.auto_train is clear.
     - none
     - set by rst_n
   * - offset calibration (1)
     - electrical idle
     - An attempt in which no slicer reports passes, and its levels become the trims. Skipped
       when CTRL.manual_trim is set.
     - TIMEOUT_CAL (0x03), 2048 words (4.1 µs), then error (7)
     - about 264 words (0.53 µs) for an attempt that passes: 32 + 16 words for the first of
       its ten steps and 8 + 16 for each other (chapter Logic, section Offset calibration)
   * - acquisition (2)
     - PRBS-7, or PRBS-15 with CTRL.prbs15
     - The PRBS checker locks (16 matching words in a row).
     - TIMEOUT_ACQ (0x04), 2048 words (4.1 µs), then acquisition again
     - at most 32 words from any of the 16 start codes at the reset loop setting, estimated
       on ideal samplers at ±300 ppm (chapter Logic, section Tracking gain)
   * - PRBS check (3)
     - the same PRBS
     - 128 error-free words in a row.
     - TIMEOUT_PRBS (0x05), 1024 words (2.0 µs), then acquisition
     - 128 words (256 ns) on an error-free line
   * - ready (4)
     - payload of any content with transitions
     - Loss of lock, or CTRL.retrain. Both restart acquisition with the trims kept.
     - none
     - until loss of lock

The far end must follow the state. It idles after reset and through offset calibration, and it
sends PRBS from acquisition on. rx_valid is asserted in the ready state, where PRBS errors are
ignored and the lock is judged from the phase detector's votes. Every restart after the first
training starts at acquisition and keeps the trims, because the line is live by then. A
calibration time-out leads to the error state (7), which holds the trims of the last passed
calibration (+0 if none) until CTRL.train. A PRBS line during calibration is reported as a line
that is not idle (STATUS[8]). A line that alternates every bit shows each half-rate slicer a
constant level and is trimmed as an offset (failure note "logic: calibration on a line that
alternates every bit"), so the far end must send a true idle. The boost code is taken from BOOST
at a training start from reset only.

The time from reset to rx_valid on the link model is printed by the lane and model benches
(``lock_time_ns``) and given in the chapter Lane, section Link model, and with doubled wires in the
chapter Doubled wire loads.

Lane
----

The lane is judged on transistors at every corner and both wire loads, on the codes that the
logic finds on the link model. Each run of the ``lane`` bench characterises the blocks at its
corner and wire load with the lane's mismatch seed (seed 1, ``delvtrand`` of 10 mV sigma on every
device), trains ``rx_core`` from reset on the model, and runs the whole transistor lane with the
same mismatch on what the logic holds at the end of training: the four trim levels, the common
offset code, boost code 6, and the data code nearest the mean of ``sel_data`` over the last 256
words, with the edge code four steps later. The far end sends PRBS-7 at 0.8 Vppd with 15 ps edges
through the board channel (14 dB at 8 GHz). The bench compares 128 data bits in ``din`` after 2 ns
(32 UI) at one PRBS alignment, checks every edge bit that lies between two equal data bits, and
counts the other edge bits as early or late votes. The tables of this section come from the
sign-off run of ``.ci/run`` in a clean clone of commit 31cc8a8, which ran the present design (the
seven-bit slicer trim, the common offset code and the present phase mux) at every corner with both
wire loads. Every row of the specification and of the project that the bench holds was met in all
eight runs.

.. image:: plots/channel_loss.png
   :width: 80 %

The board channel is the project's own model of a trace and connector: an RLGC ladder with skin
and dielectric loss, a connector and the 100 nF coupling capacitors. Its SDD21 above, from an AC
analysis of the channel's deck in ngspice (``make channel-plot``), is 3.1, 8.6 and 14.0 dB down at
1, 4 and 8 GHz. No compliance with a standard is claimed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Errors / bits
     - Edge errors / checked
     - Early / late votes
     - CTLE eye height
     - CTLE eye width
     - Sampling margin
     - Energy (pJ/bit)
     - Phase energy (pJ/bit)
   * - tt_0p70v_25c
     - single
     - 0 / 128
     - 0 / 63
     - 64 / 1
     - 260.3 mV
     - 0.886 UI
     - 25.1 ps
     - 0.295
     - 0.058
   * - tt_0p70v_25c
     - doubled
     - 0 / 128
     - 0 / 64
     - 37 / 27
     - 256.2 mV
     - 0.877 UI
     - 24.3 ps
     - 0.327
     - 0.105
   * - ss_0p665v_125c
     - single
     - 0 / 128
     - 0 / 64
     - 44 / 20
     - 197.4 mV
     - 0.845 UI
     - 24.5 ps
     - 0.237
     - 0.060
   * - ss_0p665v_125c
     - doubled
     - 0 / 128
     - 0 / 64
     - 49 / 15
     - 188.8 mV
     - 0.841 UI
     - 23.6 ps
     - 0.270
     - 0.111
   * - ss_0p665v_m40c
     - single
     - 0 / 128
     - 0 / 64
     - 64 / 0
     - 275.2 mV
     - 0.813 UI
     - 18.1 ps
     - 0.221
     - 0.060
   * - ss_0p665v_m40c
     - doubled
     - 0 / 128
     - 0 / 64
     - 64 / 0
     - 264.0 mV
     - 0.811 UI
     - 17.5 ps
     - 0.253
     - 0.111
   * - ff_0p735v_m40c
     - single
     - 0 / 128
     - 0 / 63
     - 63 / 2
     - 244.5 mV
     - 0.868 UI
     - 24.5 ps
     - 0.389
     - 0.056
   * - ff_0p735v_m40c
     - doubled
     - 0 / 128
     - 0 / 63
     - 53 / 12
     - 243.9 mV
     - 0.870 UI
     - 26.6 ps
     - 0.418
     - 0.097

Every row comes from the schematic (junction estimates and wire loads, the mismatch of seed 1, no
noise) in the sign-off run at commit 31cc8a8, one run of 128 compared bits at each corner and wire
load. 128 bits show that the lane works and prove no low error rate. The CTLE eye is measured on
the lane's own CTLE output over the compared window, its width at the level midway between the
inner rails, and the sampling margin is the smaller distance of the two data slicers' instants
(clock edge in the run plus the characterised aperture) from the eye's edges. Energy is the lane's
VDD current and the current of its code pins over the compared window, times VDD and one UI. The
phase energy is what the 16 bench phase sources deliver into the lane's phase inputs, shown apart
as what a multiphase loop would have to drive. Early votes outnumber late ones in every run. In the
window's last 5.5 ns the edge clocks move to 15.6 ps before their crossings (section Last segment
of the lane), and before that the lane holds the codes trained on the model, which puts the
crossings a few ps from where the transistors put them.

.. image:: plots/lane_ctle_eye.png
   :width: 80 %

The eye above is the CTLE output of the ``lane`` bench's run at ss_0p665v_125c with single wires in
the release run at commit 7231c41, folded over two UI from 2.5 ns to the end of the 10.05 ns run
(121 UI) by ``benches/lane/plot_eye.py``. It is the schematic with the mismatch of seed 1, boost
code 6 and the logic's trims and codes (data code 0) on the earlier slicer with its six-bit trim,
and that run measured 300.9 mVppd and 0.845 UI. The plot is therefore not the present design's
eye, which gave 197.4 mV and 0.845 UI on data code 3 at the same corner and wire load in the
sign-off run at commit 31cc8a8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Data / edge code
     - Trims d0 d1 e0 e1, common code
     - Residual offset
     - Data-to-edge spacing error
     - Even/odd skew
     - Odd skew, all codes
     - Pad common mode
   * - tt_0p70v_25c
     - single
     - 12 / 0
     - 65 52 87 67, 68
     - 3.04 mV
     - -0.56 ps
     - -1.13 ps
     - 2.15 ps
     - 0.490 V
   * - tt_0p70v_25c
     - doubled
     - 4 / 8
     - 65 52 87 67, 68
     - 1.33 mV
     - 0.84 ps
     - 0.79 ps
     - 2.19 ps
     - 0.490 V
   * - ss_0p665v_125c
     - single
     - 3 / 7
     - 65 51 85 67, 69
     - 3.03 mV
     - 1.23 ps
     - 1.13 ps
     - 2.98 ps
     - 0.466 V
   * - ss_0p665v_125c
     - doubled
     - 2 / 6
     - 65 51 87 67, 69
     - 2.37 mV
     - -0.94 ps
     - 1.95 ps
     - 3.41 ps
     - 0.466 V
   * - ss_0p665v_m40c
     - single
     - 3 / 7
     - 65 52 87 68, 68
     - 3.38 mV
     - 1.46 ps
     - 1.29 ps
     - 3.21 ps
     - 0.466 V
   * - ss_0p665v_m40c
     - doubled
     - 2 / 6
     - 65 52 87 69, 68
     - 3.17 mV
     - -0.90 ps
     - 1.94 ps
     - 2.80 ps
     - 0.466 V
   * - ff_0p735v_m40c
     - single
     - 13 / 1
     - 65 51 88 68, 67
     - 2.00 mV
     - -0.08 ps
     - -0.03 ps
     - 1.33 ps
     - 0.515 V
   * - ff_0p735v_m40c
     - doubled
     - 13 / 1
     - 66 52 88 68, 67
     - 1.51 mV
     - -0.05 ps
     - -0.02 ps
     - 1.56 ps
     - 0.515 V

The codes and trims are those in force at the end of training on the model, the trim levels on the
scale of 0 to 127. The residual offset is the worst of the four slicers on transistors with those
trims and the line idle (case S3), read on a far-end ramp of 28 clock periods, one decision a
slicer a period, and held at 10 mV by a row of the project. The spacing error is the edge clock's
rising edge less the data clock's less half a UI, the worse of the p and n sides, and the skew is
clk_dn less clk_dp less half a period, both means from 2 to 4.55 ns, before the edge clocks move,
and held at 3 ps by rows of the project. The odd skew over all codes is the worst of the 16 codes
in the characterisation's mux run of the same lane run. The pad common mode is taken over the
compared window.

Residual offsets
~~~~~~~~~~~~~~~~

Each slicer's residual offset and the share of the energy that the set code pins deliver are given
below, from the same runs. The slicers' trim ladders hang on their code pins, so the energy holds
their current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Residual d0, d1, e0, e1
     - Code-pin energy (pJ/bit)
   * - tt_0p70v_25c
     - single
     - -1.13, -3.04, 0.40, 1.01 mV
     - 0.0031
   * - tt_0p70v_25c
     - doubled
     - -1.33, -1.13, -0.90, -0.26 mV
     - 0.0031
   * - ss_0p665v_125c
     - single
     - -2.30, -3.03, 2.10, 0.07 mV
     - 0.0032
   * - ss_0p665v_125c
     - doubled
     - -2.37, -1.64, -0.58, -0.15 mV
     - 0.0031
   * - ss_0p665v_m40c
     - single
     - -2.68, -3.38, -0.60, 0.20 mV
     - 0.0022
   * - ss_0p665v_m40c
     - doubled
     - -0.99, -0.36, 1.06, -3.17 mV
     - 0.0023
   * - ff_0p735v_m40c
     - single
     - 0.02, -2.00, -1.43, -0.48 mV
     - 0.0050
   * - ff_0p735v_m40c
     - doubled
     - -1.19, -0.54, 1.51, -0.43 mV
     - 0.0048

The residuals lie between -3.38 and 2.10 mV. They take both signs in six of the eight runs, and in
the other two (tt_0p70v_25c and ss_0p665v_125c with doubled wires) all four are negative and at
most 2.37 mV. The residual runs found the CTLE's idle output at the trained common code (67 to 69)
at 7.94 to 9.09 mV, within 0.11 mV of the model's interpolation between codes 64 and 72. An
earlier run of the same slicer and common trim at tt_0p70v_25c (``signoff sim``, schematic, seed
1) trained to common code 61, whose idle output lay 3.7 mV from the model's interpolation between
codes 56 and 64, and its residuals were all negative, down to -8.39 mV (failure note "Lane
residual offsets of one sign from the common code's carry"). The lane starts with every front-end
node at the pulse run's operating point (failure note "Lane started with the common trim
unbiased").

With the present phase mux
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_0p665v_125c with doubled wires the lane on the rebuilt slicer trained to data code 15 and
missed two rows of the project: one edge bit of 63 and an even/odd skew of -3.31 ps. Both came
from the data phase mux. Its trees' mismatch gave an odd skew from -3.21 to 5.93 ps over the 16
codes in the characterisation's mux run, and at code 15 it left clk_dp high for 59.5 ps, so the e0
retimer on the buffered clk_dp swung only part of the way and a demux read a one as 0 (failure
notes "Lane: even/odd skew set by the data mux's mismatch at the slow hot corner" and "Lane: an e0
bit lost to a partial swing of its retimer at the slow hot corner"). The phase mux now has trees
three times as wide, faster output inverters and a cross-coupled pair on its outputs. In the mux
run its odd skew over all codes at that corner is -1.20 to 3.40 ps, and the lane trains to data
code 2 there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier mux
     - Present mux
   * - Errors / bits compared
     - 0 / 128
     - 0 / 128
   * - Edge errors / checked
     - 1 / 63
     - 0 / 64
   * - Early / late votes
     - 31 / 34
     - 52 / 12
   * - Data / edge code
     - 15 / 3
     - 2 / 6
   * - Data-to-edge spacing error
     - -2.97 ps
     - -0.94 ps
   * - Even/odd skew
     - -3.31 ps
     - 1.95 ps
   * - CTLE eye height, lane / model
     - 216.1 / 207.4 mV
     - 216.6 / 207.4 mV
   * - CTLE eye width
     - 0.839 UI
     - 0.837 UI
   * - Sampling margin, lane / model
     - 22.8 / 19.2 ps
     - 23.8 / 22.5 ps
   * - Difference of eye height, of sampling margin
     - 4.0 %, 15.6 %
     - 4.3 %, 5.6 %
   * - Residual offset, worst
     - 5.78 mV
     - 5.78 mV
   * - Energy, phase energy (pJ/bit)
     - 0.220, 0.107
     - 0.242, 0.111
   * - Characterisation, lane transient (CPU)
     - 260 s, 296 s
     - 184 s, 196 s

Both runs are ``signoff sim signoff/edesel.toml lane --corner ss_0p665v_125c --at wscale=2.0``
on the schematic with seed 1, boost code 6, trim levels 65, 50, 88 and 68 and common code 62, the
first on the phase mux before the change and the second after it. Their CPU seconds come from a
machine shared with other ngspice runs. The sign-off run at commit 31cc8a8 ran the present mux at
every corner and both wire loads (tables at the head of this section). At this corner with doubled
wires it trained to data code 2 again, with 0 edge errors in 64, a spacing error of -0.94 ps and
an even/odd skew of 1.95 ps, and over the eight runs the even/odd skew stayed within -1.13 to
1.95 ps and the mux run's odd skew over all codes within 1.33 to 3.41 ps.

Block characterisation
~~~~~~~~~~~~~~~~~~~~~~

Each lane and model run characterises the blocks at its corner and wire load with the lane's seed
(``benches/characterise``). The slicers' flips are found by bisection at trim levels 0, 16, 32, 48,
64, 80, 96, 112 and 127, and the CTLE's idle output at common codes 0, 32, 48, 56, 64, 72, 80, 96
and 127. The model interpolates linearly between them. In the lane run at tt_0p70v_25c with
doubled wires of the sign-off run at commit 31cc8a8 they were as follows.

.. list-table::
   :header-rows: 1

   * - Slicer
     - Level 0
     - 32
     - 64
     - 96
     - 127
   * - d0
     - 109.2 mV
     - 62.4
     - 10.8
     - -42.4
     - -90.7
   * - d1
     - 91.2
     - 41.5
     - -13.2
     - -67.7
     - -117.2
   * - e0
     - 138.7
     - 93.1
     - 42.7
     - -7.2
     - -53.2
   * - e1
     - 119.2
     - 68.8
     - 13.3
     - -39.1
     - -86.7

.. list-table::
   :header-rows: 1

   * - Common code
     - 0
     - 32
     - 48
     - 56
     - 64
     - 72
     - 80
     - 96
     - 127
   * - CTLE idle output (mV)
     - -188.6
     - -115.8
     - -62.9
     - -34.4
     - -5.8
     - 23.8
     - 53.2
     - 110.4
     - 202.3

The CPU of the two lane runs at tt_0p70v_25c in that sign-off run is ngspice's analysis time from
their run folders, with the Newton iterations in brackets. The pulse run's log prints its running
total twice, once for each ``rusage``, and it is counted once. Other ngspice processes shared the
8 cores, so the seconds are upper bounds and the iterations compare better.

.. list-table::
   :header-rows: 1

   * - Part
     - Single wires
     - Doubled wires
   * - pulse, with the idle runs at eight common codes
     - 54.4 s (16069)
     - 29.1 s (15771)
   * - thresholds at nine levels
     - 49.2 s (22663)
     - 30.7 s (27020)
   * - mux edges
     - 180.3 s (6108)
     - 104.6 s (5825)
   * - apertures
     - 11.6 s (6743)
     - 9.1 s (6488)
   * - characterisation (``char_cpu_s``)
     - 295.5 s
     - 173.5 s
   * - whole-lane transient
     - 321 s (12064)
     - 306 s (10742)
   * - residual check
     - 11.7 s (6473)
     - 23.9 s (8415)
   * - lane bench in all
     - 628.2 s (10.5 min)
     - 503.4 s (8.4 min)

Over the eight lane runs the characterisation took 143.0 to 534.2 s and met its budget of 3 CPU
minutes only with doubled wires at tt_0p70v_25c and ss_0p665v_125c (173.5 and 143.0 s). The lane
runs with doubled wires took 426.4 to 752.9 s and met their 8 CPU minutes only at ss_0p665v_125c
(edesel receiver architecture, section Benches and rows). The mux deck is 58 to 62 % of the
characterisation, and 76 % at ff_0p735v_m40c with single wires, where it stopped with a time step
too small at 4 ps after 125.7 s and was repeated at 3 ps in 278.0 s (failure note
"Characterisation over its CPU budget"). In the sign-off run at commit 3f5ac09 a lane run took
818 to 1447 s, with 337 to 530 s of characterisation.

Last segment of the lane
~~~~~~~~~~~~~~~~~~~~~~~~

In the last 5.5 ns of the lane bench's compared window the edge code moves two steps down, one
step at each of two c2 edges, as the logic's slew stage moves it. A stand-in for the logic arms at
4.55 ns and switches the code pins the routed logic's clock-to-output after each c2p rise (229.07
ps, the slow Liberty figure, at tt_0p70v_25c and both slow corners, and 121.49 ps at
ff_0p735v_m40c). The whole-lane run stops at the window's end (10.05 ns). The data bits, edge
bits, eye, model agreement and energy are taken over the whole window, and the clock figures from
2 to 4.55 ns, before the edge clocks move. The segment gives two things.

The loop's delays on transistors. ``code_delay_ps`` runs from the c2p rise at which the logic
changes the code to the first ``clk_ep`` or ``clk_en`` rise at the new phase, the later of the
two steps. ``din_latency_ps`` runs from the d0 slicer's decision of a group's oldest bit to the
c2p rise that samples that group in ``din``, and ``din_latency_c2`` counts the c2p rises in
between, the sampling one included. The link model takes its din latency in whole c2 cycles and
its code delay at the mux decoders from the same run (``model_din_cycles``,
``model_code_delay_ps``), so that its time from a sample's clock edge to the new code at the
decoders equals the lane's.

The phase detector's sense. After the steps each edge clock rises 15.6 ps before its crossing, so
a retiming rank that keeps the bits in their stated order and a detector of the right sense give
early votes only. ``din`` is sampled on c2p from the first new-phase edge plus the din latency,
and fed, one 16-bit group a c2 cycle, to the Verilated ``phase_detector`` of the logic, whose
votes are counted over one word of four groups after the first. The project's row
``edge_votes_sense`` holds the late votes (``wrong_votes``) at zero at every corner with single
wires, and the runs with doubled wires gave none either.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Trained data / edge code, edge code at the end
     - Code delay, steps 1 and 2
     - c2p to the new predecode line
     - din latency, c2 cycles
     - Model din cycles, code delay
     - Early / late votes, groups
     - Whole-lane transient (iterations), bench CPU (s)
   * - tt_0p70v_25c
     - single
     - 12 / 0, 14
     - 410.57, 402.20 ps
     - 248.55 ps
     - 970.98 ps, 2
     - 1, 738.05 ps
     - 17 / 0, 4
     - 321 (12064), 628
   * - tt_0p70v_25c
     - doubled
     - 4 / 8, 6
     - 372.79, 363.74 ps
     - 244.23 ps
     - 1004.63 ps, 3
     - 2, 272.10 ps
     - 18 / 0, 4
     - 306 (10742), 503
   * - ss_0p665v_125c
     - single
     - 3 / 7, 5
     - 481.28, 472.66 ps
     - 253.26 ps
     - 1016.05 ps, 3
     - 2, 296.19 ps
     - 18 / 0, 4
     - 297 (9780), 591
   * - ss_0p665v_125c
     - doubled
     - 2 / 6, 4
     - 415.84, 407.82 ps
     - 259.90 ps
     - 1073.16 ps, 3
     - 2, 367.93 ps
     - 18 / 0, 4
     - 258 (9096), 426
   * - ss_0p665v_m40c
     - single
     - 3 / 7, 5
     - 381.85, 498.12 ps
     - 251.93 ps
     - 994.91 ps, 2
     - 2, 270.14 ps
     - 18 / 0, 4
     - 308 (10906), 612
   * - ss_0p665v_m40c
     - doubled
     - 2 / 6, 4
     - 448.74, 440.54 ps
     - 254.53 ps
     - 1045.11 ps, 3
     - 2, 329.82 ps
     - 18 / 0, 4
     - 301 (10353), 520
   * - ff_0p735v_m40c
     - single
     - 13 / 1, 15
     - 318.73, 310.93 ps
     - 139.28 ps
     - 942.96 ps, 2
     - 1, 595.27 ps
     - 19 / 0, 4
     - 386 (18095), 935
   * - ff_0p735v_m40c
     - doubled
     - 13 / 1, 15
     - 297.05, 289.88 ps
     - 141.46 ps
     - 961.68 ps, 2
     - 1, 618.92 ps
     - 18 / 0, 4
     - 486 (16706), 753

Each row is one run of the lane bench in the sign-off run of ``.ci/run`` at commit 31cc8a8
(schematic, seed 1). Every run gave 0 errors in 128 bits, 0 edge errors and 0 late votes, and met
every row that it measures. The codes, delays, votes and iteration counts equal in every digit
those of the runs on the benches of commit 773b120 (one ``signoff sim`` run each, two at a time),
and only the CPU differs. The detector's groups began 1.93 to 2.33 ns after the stand-in armed, so
the last counted group was sampled at least 0.67 ns before the run's end. The codes, delays and
model figures came within 2 ps of the runs below, but for the second step at ss_0p665v_m40c with
single wires, which met its synchroniser's phase one clock period later (498.12 ps against
373.17 ps), so that the later step's code delay grew by a period while the model's figures stayed
within 0.6 ps. The rows of ``loop_latency.txt`` that the training takes are those of the runs
below. The bench CPU is ngspice's analysis time of the characterisation, the whole-lane transient
and the residual check together, 426 to 935 s a run against 335.7 to 732.6 s in the runs on the
benches of commit 773b120 and 911 to 1720 s in the sign-off run at commit 44d656e.

The table below comes from the runs in which the whole-lane run went on for 7.6 ns after the
compared window and the detector's votes were counted over two words.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Trained data / edge code, edge code at the end
     - Code delay, steps 1 and 2
     - c2p to the new predecode line
     - din latency, c2 cycles
     - Model din cycles, code delay
     - Early / late votes, groups
     - Whole-lane transient (iterations), bench CPU (s)
   * - tt_0p70v_25c
     - single
     - 12 / 0, 14
     - 410.26, 402.53 ps
     - 247.94 ps
     - 970.68 ps, 2
     - 1, 737.02 ps
     - 33 / 0, 8
     - 685 (21324), 1032
   * - tt_0p70v_25c
     - doubled
     - 4 / 8, 6
     - 372.42, 364.68 ps
     - 243.65 ps
     - 1004.86 ps, 3
     - 2, 271.41 ps
     - 34 / 0, 8
     - 626 (18625), 932
   * - ss_0p665v_125c
     - single
     - 3 / 7, 5
     - 481.66, 473.23 ps
     - 251.66 ps
     - 1016.24 ps, 3
     - 2, 294.63 ps
     - 34 / 0, 8
     - 523 (17255), 779
   * - ss_0p665v_125c
     - doubled
     - 2 / 6, 4
     - 415.93, 408.80 ps
     - 261.75 ps
     - 1073.31 ps, 3
     - 2, 369.81 ps
     - 33 / 0, 8
     - 498 (15893), 743
   * - ss_0p665v_m40c
     - single
     - 3 / 7, 5
     - 381.17, 373.17 ps
     - 251.13 ps
     - 995.26 ps, 2
     - 2, 269.61 ps
     - 33 / 0, 8
     - 628 (18974), 904
   * - ss_0p665v_m40c
     - doubled
     - 2 / 6, 4
     - 448.46, 440.92 ps
     - 253.66 ps
     - 1045.44 ps, 3
     - 2, 328.97 ps
     - 34 / 0, 8
     - 615 (18149), 902
   * - ff_0p735v_m40c
     - single
     - 13 / 1, 15
     - 318.28, 311.47 ps
     - 138.54 ps
     - 942.96 ps, 2
     - 1, 594.53 ps
     - 34 / 0, 8
     - 932 (31415), 1419
   * - ff_0p735v_m40c
     - doubled
     - 13 / 1, 15
     - 297.31, 290.25 ps
     - 141.06 ps
     - 961.68 ps, 2
     - 1, 618.52 ps
     - 34 / 0, 8
     - 927 (29289), 1293

Each row is one run of the lane bench at its corner and wire load (``signoff sim
signoff/edesel.toml lane --corner ... --at wscale=...``, schematic, seed 1, two runs at a time on
the shared machine). The typical runs trained on the model's earlier delays (2 c2 cycles of din
latency and a new code 50 ps after the opening data clock edge), the other corners on the typical
rows measured before them, so the trained codes are those of the model's delays at the time. A
second typical run with single wires, trained on its own measured row, gave the same codes and the
same figures in every digit, and the characterisation, transient and residual check took 218.2,
676 and 21.9 s. In
every run the compared window gave 0 errors in 128 bits and 0 edge errors, and every row of the
window was met. From a sample's clock edge to the new code at the decoders the lane takes 1237 to
1370 ps at typical and the slow corners, and 1095 and 1119 ps at ff_0p735v_m40c with the fast
logic's clock-to-output, against the model's earlier 1050 ps. The detector's groups began 11.98 to
12.38 ns into the run, so the last counted group ended at least 0.77 ns before its stop. The
code delay moves by up to a clock period with the instant at which the new code meets its
synchroniser's phase, which is why it does not follow the corner. CPU is ngspice's analysis time, the bench's being the characterisation, the
whole-lane transient and the residual check together, 743 to 1419 s a run against the 480 s that
the architecture gives a run with doubled wires (failure note "Lane's last segment over the lane's
CPU budget").

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``link agree`` runs the model over the same 160 bits, window (2 to 10.05 ns) and codes without
jitter, and its eye is measured by the same code as the lane's. The difference is taken in percent
of the lane's figure. The table comes from the lane bench at every corner and wire load in the
sign-off run of ``.ci/run`` at commit 31cc8a8 (schematic, seed 1), the runs of section Last segment
of the lane, in which the edge clocks move in the window's last 5.5 ns and the data clocks' edges
that set the sampling instants are taken from 2 to 4.55 ns. The specification's rows on the
agreement hold the runs with single wires, whose worst differences are 8.07 % in eye height
(ss_0p665v_m40c) and 13.87 % in sampling margin (ss_0p665v_125c).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Eye height, lane / model
     - Difference
     - Sampling margin, lane / model
     - Difference
     - Eye width, lane / model
   * - tt_0p70v_25c
     - single
     - 260.3 / 258.3 mV
     - 0.77 %
     - 25.1 / 25.0 ps
     - 0.33 %
     - 0.886 / 0.860 UI
   * - tt_0p70v_25c
     - doubled
     - 256.2 / 253.3 mV
     - 1.16 %
     - 24.3 / 22.7 ps
     - 6.56 %
     - 0.877 / 0.858 UI
   * - ss_0p665v_125c
     - single
     - 197.4 / 187.4 mV
     - 5.09 %
     - 24.5 / 21.1 ps
     - 13.87 %
     - 0.845 / 0.789 UI
   * - ss_0p665v_125c
     - doubled
     - 188.8 / 180.1 mV
     - 4.64 %
     - 23.6 / 20.2 ps
     - 14.60 %
     - 0.841 / 0.784 UI
   * - ss_0p665v_m40c
     - single
     - 275.2 / 253.0 mV
     - 8.07 %
     - 18.1 / 19.8 ps
     - 9.35 %
     - 0.813 / 0.770 UI
   * - ss_0p665v_m40c
     - doubled
     - 264.0 / 243.8 mV
     - 7.62 %
     - 17.5 / 18.7 ps
     - 6.84 %
     - 0.811 / 0.765 UI
   * - ff_0p735v_m40c
     - single
     - 244.5 / 246.1 mV
     - 0.66 %
     - 24.5 / 25.6 ps
     - 4.54 %
     - 0.868 / 0.886 UI
   * - ff_0p735v_m40c
     - doubled
     - 243.9 / 245.3 mV
     - 0.55 %
     - 26.6 / 25.3 ps
     - 4.72 %
     - 0.870 / 0.884 UI

The model sums one characterised pulse response and applies the CTLE's compression, fitted from
two pulse amplitudes, after the sum (failure note "Model eye height against the lane"). Without
the compression its eye was 26.2 % low at ss_0p665v_125c with doubled wires.

``make model-agree-prbs15`` repeats the comparison on PRBS-15, outside the sign-off run. The lane
bench runs with a PRBS-15 far end (seed 0x7fff, 32 UI of idle from the end of the previous
period, then the bits), compares ``din`` with PRBS-15 and runs ``link agree --pattern prbs15`` on
the run's characterisation and codes over the same 256 bits after 2 ns. These bits follow the
generator's all-ones state, so they hold runs of 14, 13, 12, 11 and 10 zeros and one of 13 ones,
which PRBS-7 lacks, and only 81 ones. The eye code therefore splits the traces midway between
their two groups rather than at their mean, and on this run both splits give the same lane eye.

The table gives that run and a run of the PRBS-7 lane bench on the same corner, wire load and
codes, both at tt_0p70v_25c with single wires and mismatch seed 1, on the circuits, benches and
model of commit fc800aa. The training on the model handed both the same codes (boost code 6, data
code 12, trims 65, 52, 87 and 67, common code 68).

.. list-table::
   :header-rows: 1

   * - Far end
     - Bits
     - Eye height, lane / model
     - Difference
     - Sampling margin, lane / model
     - Difference
     - Eye width, lane / model
   * - PRBS-7
     - 128
     - 259.6 / 258.3 mV
     - 0.5 %
     - 25.0 / 25.0 ps
     - 0.1 %
     - 0.883 / 0.860 UI
   * - PRBS-15
     - 256
     - 257.5 / 261.5 mV
     - 1.6 %
     - 23.7 / 25.2 ps
     - 6.2 %
     - 0.848 / 0.849 UI

The lane recovered all 256 PRBS-15 bits without an error, with no error in the 173 edge bits
checked, and all 128 PRBS-7 bits with none in 63. From PRBS-7 to PRBS-15 the lane's eye lost
2.1 mV, 0.035 UI and 1.3 ps of sampling margin, while the model's grew by 3.2 mV and lost
0.011 UI, so the model does not follow the lane's small loss of height on the long runs. The
PRBS-15 bench took 302 s of ngspice analysis for the characterisation, 710 s for the whole-lane
transient (21466 iterations, no repeated run) and 18 s for the residual check, 17.2 CPU minutes
in all, and the PRBS-7 bench 12.3 CPU minutes. That run stopped at the end of the compared window
and measured the PRBS-15 figures with a separate script that repeated the bench's steps.

The target then took the figures from the lane bench itself. At commit 5b665b8, where the last
segment ran for 7.6 ns after the window, ``make model-agree-prbs15 CORNER=tt_0p70v_25c`` gave the
figures of the table's PRBS-15 row in every digit shown, on the same codes: 0 errors in 256 bits, 0
edge errors in 173, eyes of 257.48 and 261.55 mV (1.58 %), sampling margins of 23.72 and 25.18 ps
(6.15 %) and eye widths of 0.848 and 0.849 UI, lane and model. It took 163.5 s of
characterisation, 631 s of whole-lane transient (25.65 ns, 30550 iterations) and 12.1 s of
residual check. Every row that the run measures was met, but the target reported an error,
because ``signoff sim`` exits 1 on the rows of the multiphase loop and the package channel that
the lane does not print yet (failure note "PRBS-15 comparison reported as failed on rows it does
not measure"). With the segment in the window's last 5.5
ns (commit 773b120) the target passed, on the same codes: 0 errors in 256 bits, 0 edge errors in
173, eyes of 257.07 and 261.55 mV (1.74 %), sampling margins of 23.77 and 25.18 ps (5.91 %) and
eye widths of 0.848 and 0.849 UI, lane and model, with 0 late votes of 21 early in the segment.
The lane's eye lost 0.41 mV and its sampling margin gained 0.05 ps against the run before, as the
edge clocks now move inside the window and the data clocks' edges are taken up to 12.55 ns. It
took 194.1 s of characterisation, 454 s of whole-lane transient (18.05 ns, 21372 iterations) and
13.1 s of residual check, 660.9 s in all against 807.1 s before. The other corners and doubled wires were not run on PRBS-15.

Link model
~~~~~~~~~~

The ``model`` bench characterises the blocks at its corner with single wires and runs the link
model around the Verilated ``rx_core``. It takes the din latency in whole c2 cycles and the code
delay at the mux decoders from the lane's last segment through ``loop_latency.txt`` (section Last
segment of the lane). Every figure is an estimate from the model with 1 ps rms Gaussian jitter at
each slicer from the fixed seed 1 and no other noise, from the sign-off run of ``.ci/run`` at
commit 31cc8a8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Din cycles, code delay
     - Lock failures / starts
     - Slowest lock
     - Training to ready
     - Slips / bits at +-300 ppm
     - Errors while tracking
     - Jitter tolerance at 20 MHz
     - Data code
     - Characterisation CPU
   * - tt_0p70v_25c
     - 1, 737.02 ps
     - 0 / 48
     - 2495 UI
     - 1132.0 ns
     - 0 / 1000000
     - 0
     - 0.61 UIpp
     - 12
     - 189.0 s
   * - ss_0p665v_125c
     - 2, 294.63 ps
     - 0 / 48
     - 2687 UI
     - 1106.0 ns
     - 0 / 1000000
     - 0
     - 0.56 UIpp
     - 3
     - 178.2 s
   * - ss_0p665v_m40c
     - 2, 269.61 ps
     - 0 / 48
     - 2625 UI
     - 1118.0 ns
     - 0 / 1000000
     - 0
     - 0.47 UIpp
     - 3
     - 161.0 s
   * - ff_0p735v_m40c
     - 1, 594.53 ps
     - 0 / 48
     - 2241 UI
     - 1106.0 ns
     - 0 / 1000000
     - 0
     - 0.64 UIpp
     - 13
     - 355.0 s

A lock start is a training or retrain from one of the 16 phase codes at each of three arrival
offsets of the far end (48 starts). A start has locked when 64 clean words in a row end within
10\ :sup:`4` UI of the retrain write; the slowest lock is given in UI. Training to ready is the
time from the release of reset to ``rx_valid`` in one training, and the data code is the code
nearest the mean of ``sel_data`` over the 256 words that follow it. Tracking runs 10\ :sup:`6`
data bits at +300 ppm and 10\ :sup:`6` at -300 ppm after a training. The jitter tolerance is the
largest sinusoidal jitter at 20 MHz with no error or slip over 10\ :sup:`6` bits at each amplitude
(stretch row, at least 0.3 UIpp). The characterisation CPU is ngspice's analysis time of the run
folder, counted as in section Block characterisation.

Every row of the specification that the model bench holds was met at each corner. On the benches
of commit 773b120 (``signoff sim``, schematic, seed 1, one run a corner) the bench gave the same
data codes, slowest locks of 2495, 2623, 2625 and 2241 UI and jitter tolerances of 0.63, 0.56,
0.47 and 0.64 UIpp (tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_m40c). Between those
benches and commit 31cc8a8 the characterisation's mux run came to read each code at the first
pulse of its line after the other output of the mux has stepped. The sign-off run holds the model
bench with single wires only, and the doubled wire loads (``make model-wire2x``) were not run on
measured delays.

Tracking gain on the link model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LOOP sets the phase loop's proportional gain kp and integral gain ki (chapter Logic, section
Tracking gain). The link model was run at each of the 16 settings at typical, on the logic bench's
committed characterisation (tt_0p70v_25c, seed 1, single wires), and at ss_0p665v_125c, on the
characterisation of one ``model`` bench run with single wires. Every figure is an estimate from
the model with 1 ps rms random jitter at each slicer from the fixed seed 1, PRBS-7 and no other
noise. Each training writes LOOP before reset is released, so training to ready takes one bus
transfer longer than a training without the write (854 ns at every setting at typical, on that
characterisation).

The offset tracked is the largest frequency offset of the far end, searched in steps of 100 ppm
from 300 ppm at each sign, that ran 10\ :sup:`6` data bits without a slip or an error after a
training. The search stops at the first step with a slip or a training that does not reach
ready, and the table names which. The lock sweep takes the 48 starts of the ``model`` bench, and
the jitter tolerance at 20 MHz 10\ :sup:`6` data bits at each amplitude.

.. include:: model_gains.rst

.. include:: model_gains_ss_0p665v_125c.rst

Every setting locked from all 48 starts and tracked at least ±1000 ppm, so each one meets the
lock and ±300 ppm rows. The offset tracked rises with kp, to about ±3300 ppm at kp 3. kp 0 with
ki 3 is close to the stability limit of the second-order loop: its slowest lock is the longest,
and its jitter tolerance is 0.35 UIpp at typical and 0.28 UIpp at ss_0p665v_125c, below the
0.3 UIpp of the stretch row (failure note "Jitter tolerance below 0.3 UIpp at kp 0, ki 3"). That
setting must not be used. A second seed (2) moved the jitter tolerance by about 0.05 UIpp. The
tables were not made at ss_0p665v_m40c or ff_0p735v_m40c.

Margin scan on the link model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/model_bathtub.png
   :width: 90 %

After a training at typical (logic bench characterisation, PRBS-7, kp 1, ki 1, 1 ps rms jitter,
seed 1), the data code was forced with CTRL.manual_phase to each code within ±8 of the trained
code (code 3), and the PRBS checker counted errors over 10\ :sup:`6` data bits at each. The
offset axis is the d0 clock edge of each code from the characterisation. Codes -2 to +2 of the
trained code (-15.1 to +15.2 ps) had no error, so at least five codes, 0.49 UI at the 7.8 ps
resolution of the code, are open, and the trained code sits at their centre. Code -3 gave 17
errors and code +3 gave 732. Codes -4 and +4 sample at the crossings (about 0.2 of the bits in
error). Beyond them the slicers sample the neighbouring bit, which the self-synchronising checker
follows, so the scan shows the next eye opening. The rates are estimates from the model (17
points of 10\ :sup:`6` bits, ``make model-plots``), on the characterisation of the seven-bit
trims and the common offset code.

Training trace on the link model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/training_trace.png
   :width: 90 %

A training from reset on the link model at typical, with the settings of the margin scan, one
point a word (``make model-plots``). Offset calibration runs from 20 to 814 ns. The common code
is searched first with the four slicer levels at 64 and ends at 61 by 286 ns. Each slicer's level
is then searched with the common code held, and the straddle and one-sided checks follow, which
leave the levels at 66 (d0), 51 (d1), 87 (e0) and 69 (e1) on the scale of 0 to 127. Acquisition
moves ``sel_data`` from 0 to 3 by 856 ns, the PRBS check follows, and STATUS names the ready
state from 1120 ns. In the ready state the code dithers between 3 and 4. The state drawn is the one STATUS
last named, so it lags ``rx_valid`` by up to one poll of the register.

CPU time
~~~~~~~~

Each bench's time comes from its run folders in the sign-off run of ``.ci/run`` in a clean clone of
commit 31cc8a8, with the lane's last segment inside the compared window, the narrowed threshold
windows of the characterisation, the offset bench's stored operating point and the flow's stepped
router schedule. CPU is ngspice's analysis time, the sum of the ``Total analysis time`` of every
ngspice log in a run folder (characterisation, transients and residual checks together), and the
flow's is its processor time (``flow_cpu_s``). A log in which ngspice printed its running total
more than once, as the pulse run's does, counts once, with its last total. The run kept about 8 to 12 processes going on 8
cores for most of its length, and ngspice's analysis time grows with the load of the machine, so
every figure is an upper bound of what a quiet machine would take.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU each run
     - CPU in all
     - Budget each run
   * - lane
     - 8 (4 corners, single and doubled wires)
     - 426 to 935 s (characterisation 143 to 534 s, whole-lane transient 258 to 486 s)
     - 4969 s
     - 480 s (8 CPU minutes, doubled wires; characterisation 180 s of it)
   * - model
     - 4
     - 161 to 355 s
     - 883 s
     - 180 s
   * - phase_mux
     - 6
     - 151 to 208 s
     - 1098 s
     - 120 s
   * - return_loss
     - 8
     - 5 to 17 s
     - 76 s
     - 30 s
   * - slicer_history
     - 8 (16 periods of history)
     - 248 to 280 s
     - 2084 s
     - 30 s
   * - slicer_offset
     - 8
     - 721 to 1001 s
     - 6808 s
     - 240 s
   * - flow
     - 1
     - 1082 s (two threads in detailed routing, one elsewhere)
     - 1082 s
     - 720 s
   * - faults
     - 4
     - trim fault 421 s, phase-mux fault 153 s (model bench), flow fault 1123 s, logic fault under 1 s
     - 1697 s
     - 240 s

The rows took 15918 s of ngspice analysis (265 CPU minutes) and 1082 s of flow, and the faults
1697 s, about 312 CPU minutes in all against the 160 that the architecture gives the whole run
before the multiphase loop (section Benches and rows). The whole ``.ci/run`` took 2835 s (47
minutes) of wall time on 8 cores, of which the rows took 1803 s and the four faults 782 s, the
rest being the build and the unit tests. A machine of 2 cores would need about 160 minutes for the
same CPU, beyond CI's 120. Against the sign-off run at 44d656e (440 CPU minutes of ngspice in the
rows, 2904 s of flow, 4400 s of faults, 80 minutes of wall time, as that run's chapter gave
them), the lane fell from 9402 to 4969 s,
the slicer_offset bench from 10578 to 6808 s, the flow from 2904 to 1082 s and its fault from 3301
to 1123 s; the machine's load was also a little lower. The lane meets its 480 s only at
ss_0p665v_125c with doubled wires (426 s), the model bench at both slow corners (178 and 161 s), and the
characterisation only at ss_0p665v_125c with doubled wires (143 s). The slicer_offset bench is
still the largest share, at three to four times its budget: 36 clock periods a seed of 324
transistors at a 2 ps step limit, which its residuals need. The slicer_history bench, at eight to
nine times its budget, is the second. Every other bench misses its budget too, and the CPU rows
stand on the pending list with their attempts in the failure notes.

Before that run the lane's last segment was moved into the last 5.5 ns of the compared window, so
the whole-lane run stops at 10.05 ns, and the threshold deck of the characterisation searches
its later levels over the bracket of the levels found before them. The lane and model benches
were then run at every corner outside the sign-off run (``signoff sim``, schematic, seed 1, two
simulations at a time on a machine with a load of about 8 to 9), on the benches of commit 773b120.
The non-mux share is the pulse run with its idle runs, the threshold deck and the aperture deck.

.. list-table::
   :header-rows: 1

   * - Bench, corner, wires
     - Characterisation (non-mux share)
     - Whole-lane transient (iterations)
     - Residual check
     - CPU of the run
   * - lane, tt_0p70v_25c, single
     - 182.7 s (77.5 s)
     - 256 s (12064)
     - 13.7 s
     - 452.5 s
   * - lane, tt_0p70v_25c, doubled
     - 160.7 s (64.2 s)
     - 203 s (10742)
     - 22.7 s
     - 386.3 s
   * - lane, ss_0p665v_125c, single
     - 152.1 s (60.9 s)
     - 198 s (9780)
     - 11.4 s
     - 361.2 s
   * - lane, ss_0p665v_125c, doubled
     - 141.3 s (57.5 s)
     - 182 s (9096)
     - 12.6 s
     - 335.7 s
   * - lane, ss_0p665v_m40c, single
     - 184.0 s (71.5 s)
     - 232 s (10906)
     - 12.5 s
     - 428.4 s
   * - lane, ss_0p665v_m40c, doubled
     - 174.1 s (72.6 s)
     - 220 s (10353)
     - 14.8 s
     - 408.3 s
   * - lane, ff_0p735v_m40c, single
     - 332.0 s (70.9 s)
     - 388 s (18095)
     - 12.8 s
     - 732.6 s
   * - lane, ff_0p735v_m40c, doubled
     - 196.8 s (71.5 s)
     - 338 s (16706)
     - 13.9 s
     - 548.9 s
   * - model, tt_0p70v_25c
     - 168.0 s (63.7 s)
     -
     -
     - 168.2 s
   * - model, ss_0p665v_125c
     - 151.0 s (63.9 s)
     -
     -
     - 151.0 s
   * - model, ss_0p665v_m40c
     - 154.4 s (60.8 s)
     -
     -
     - 154.5 s
   * - model, ff_0p735v_m40c
     - 298.4 s (69.3 s)
     -
     -
     - 298.3 s

The eight lane runs took 3654 s against 9402 s in the sign-off run at 44d656e, and the four model
runs 772 s against 967 s. Six lane runs met the 480 s of a run and both ff_0p735v_m40c runs
missed it (548.9 and 732.6 s), where the whole-lane run keeps its 3 ps step limit. The
characterisation met its 180 s at tt_0p70v_25c and the slow corners in every run but two (182.7
and 184.0 s), and missed it at ff_0p735v_m40c, where the mux-edge deck took 125.3 to 261.1 s, with
single wires 82.0 s of it in an attempt at 4 ps that stopped and was repeated at 3 ps. The model
bench met its 180 s at every corner but ff_0p735v_m40c (298.3 s). The analysis time of one deck
varied by up to half between these runs (the pulse run at tt_0p70v_25c with single wires took
17.3 s in one and 25.6 s in another for the same 9155 iterations), so the figures near a budget
can fall on either side of it in another run. The sign-off run at 31cc8a8 above ran the same
lane and characterisation decks.

Before that run, too, the slicer_offset bench was changed to start every seed from the operating
point of its deck without mismatch, solved once a run, and to end each seed 520 ps after the fine part of the residual
ramp in place of 640 ps (failure note "Slicer offset bench over its CPU budget"). Both leave every
code, level and residual as it was, seed by seed, at tt_0p70v_25c with single wires and at
ss_0p665v_125c with doubled wires. A run at typical with single wires takes 211110 Newton
iterations against 229636 before, 8 % fewer, which is 464 s against 505 s at the 2.2 ms an
iteration of a machine with three other benches on it. The runs of section Offset over mismatch,
at commit 6782468 beside three other benches (2.1 to 3.2 ms an iteration), took 410 to 672 s a
run, and 721 to 1001 s a run in the sign-off run at 31cc8a8 on a more loaded machine. The bench
still needs two to four times its 240 s, and a shorter dip of the ramp, an earlier drop of the far
end or an earlier start of the phases, which the failure note also gives, moved residuals at one
corner or more.

In the sign-off run at 505cbbb, which took 4948 s of wall time, the run ended in ``SIGNOFF FAIL``
on its faults, not its rows. The planted trim fault
(``tests/faults/slicer_trim_gate_wire_in_picofarads.patch``) left a slicer of seed 8 with its
flip beyond the residual ramp, and the bench stopped without a figure, which the sign-off does not
count as a caught fault. The bench now enters such a flip as the end of the ramp it lies past, a
bound that fails the row, and prints ``unbracketed_slicers``. A ``signoff sim`` run of the
bench at tt_0p70v_25c with the fault applied to a copy (commit dac2018) then gave 22.32 mV
(seed 6, one flip beyond the ramp), and the same run without the fault 3.45 mV with every flip on
the ramp, as in the sign-off run. In the sign-off run at 44d656e the fault was caught at
22.318 mV, and all four faults were caught (logic bench 6 cases, lock failures 12 starts with the
phase-mux fault, flow setup slack -209.84 ps at the slow corner). The same ``signoff sim`` run on a
patched copy of commit 6782468, with the stored operating point and the shorter run, gave 22.318 mV
again (seed 6, one flip beyond the ramp, ``build/sim/offset-fault-tt``).

In the sign-off run at commit 42d4d8f the characterisation of the lane at ss_0p665v_125c with doubled wires stopped at the
threshold scan of e1 at level 16, whose last decisions bracketed the flip to 1.42 mV against the
scan's 1 mV, and the edge_votes bench stopped when ngspice aborted with a corrupted heap after the
fourth of the common code's idle transients in one process. The characterisation now runs each
idle code in a process of its own and accepts a bracket of 2 mV (failure note "Characterisation
stopped in the sign-off run"). The two benches were rerun once after the change (``signoff sim``,
commit 7108ddb): edge_votes at tt_0p70v_25c gave 0 wrong votes of 28 early, in 574 s of transient
and 273 s of characterisation, and the lane at ss_0p665v_125c with doubled wires carried 128 bits without a data error,
with an eye of 216.1 mV and 0.839 UI and a residual of 5.78 mV, but with one edge error of 63 and
an even/odd skew of -3.31 ps, which miss the project's rows. The phase-mux change that mends both
is in the subsection "With the present phase mux". The sign-off run at 505cbbb ran both benches
to their ends, with 0 wrong votes of 29 early and the lane's rows met at every corner and wire
load.

Front end
---------

``rx_term`` terminates each pad with 50 ohm to a centre tap and carries 150 fF of pad and ESD a
leg. A 6 kohm and 14 kohm divider holds the tap at 0.70 VDD with 35 µA at typical (0.490 V at
typical, 0.466 V at both slow corners and 0.515 V at the fast corner), and 2 pF decouples it. The
board's coupling capacitors leave the pad common mode to the tap, so the tap also biases the first
CTLE stage.

Each ``ctle_stage`` is an NMOS pair of 128 fins with resistive loads and split tails of 192 fins.
The tails mirror a diode fed from VDD through a bias resistor, so the load drop follows a resistor
ratio and the output common mode stays inside the slicer's input range at every corner. The boost
code switches the degeneration of both stages. A set bit opens its resistive shunt and closes its
capacitor branch (32, 64 and 128 fF), so code 7 has the most degeneration and capacitance and
code 0 the least. The first stage runs about 20 % more current into a larger load, so the
interstage common mode sits below the output common mode and the second pair keeps its drain
headroom at full swing. Its larger base degeneration restores the boost that the slower
interstage pole would take away. ``ctle_offset`` on the second stage's outputs cancels the CTLE's
own offset with a common code (section Common offset trim).

.. list-table::
   :header-rows: 1

   * - Instance parameter
     - First stage
     - Second stage
   * - rload
     - 280 ohm
     - 250 ohm
   * - rbias
     - 5.6 kohm
     - 6.7 kohm
   * - rdegen
     - 750 ohm
     - 550 ohm

Every figure below comes from the schematic with the lane's load on the CTLE output: 8 fF of wire
a leg and the four slicers, each output with 4 fF of wire and its next stage. Each figure is one
``signoff sim`` run of its bench at one corner and wire load, without mismatch or noise. The runs
made with the common offset trim hold its code at 64 and the slicers at trim level 64, and each
section says which rows they are. The other rows come from the front end before the trim, with the
slicers at trim +0 of their earlier 6-bit trim.

Boost
~~~~~

Boost is the gain at 8 GHz over the gain at 100 MHz, from the AC bench (``make frontend-ac``, an AC
analysis at 40 points a decade from 10 MHz to 40 GHz for each code and clock level), with the gain
taken from the differential pad voltage to the differential output of the second stage. The slicer
clocks cannot toggle in an AC run, so they are held through 100 ohm, once low and once high, and the
worse figure is given. That was the clocks held high for every code at every corner and wire load,
by 0.05 to 0.07 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Code 0 (dB)
     - Code 1 (dB)
     - Code 2 (dB)
     - Code 3 (dB)
     - Code 4 (dB)
     - Code 5 (dB)
     - Code 6 (dB)
     - Code 7 (dB)
     - DC gain, code 0 (dB)
     - Peak over DC, code 7 (dB)
   * - tt_0p70v_25c
     - 1
     - -0.8
     - -0.1
     - 1.1
     - 2.2
     - 6.1
     - 8.0
     - 12.0
     - 14.6
     - 4.0
     - 14.7
   * - tt_0p70v_25c
     - 2
     - -1.1
     - -0.3
     - 0.8
     - 2.0
     - 5.8
     - 7.7
     - 11.7
     - 14.4
     - 4.0
     - 14.4
   * - ss_0p665v_125c
     - 1
     - -1.0
     - 0.0
     - 1.2
     - 2.2
     - 5.4
     - 6.9
     - 10.2
     - 12.3
     - 1.3
     - 12.3
   * - ss_0p665v_125c
     - 2
     - -1.3
     - -0.4
     - 0.8
     - 1.8
     - 5.1
     - 6.6
     - 9.8
     - 11.9
     - 1.3
     - 12.1
   * - ss_0p665v_m40c
     - 1
     - -1.1
     - 0.0
     - 1.4
     - 2.7
     - 6.8
     - 8.7
     - 12.7
     - 15.3
     - 4.8
     - 15.3
   * - ss_0p665v_m40c
     - 2
     - -1.5
     - -0.4
     - 1.1
     - 2.3
     - 6.5
     - 8.3
     - 12.3
     - 14.9
     - 4.8
     - 15.0
   * - ff_0p735v_m40c
     - 1
     - -0.7
     - -0.3
     - 0.5
     - 1.4
     - 5.1
     - 7.3
     - 11.8
     - 15.1
     - 5.8
     - 16.0
   * - ff_0p735v_m40c
     - 2
     - -0.8
     - -0.4
     - 0.4
     - 1.3
     - 5.0
     - 7.1
     - 11.7
     - 14.9
     - 5.8
     - 15.7

Every row comes from the front end with the common offset trim (the steering pair on R-2R ladders)
at code 64, one run a corner and wire load into ``build/sim/ctle-ac-<corner>-w<wscale>/``. The
boost runs from -1.5 to -0.7 dB at code 0 to at least 11.9 dB at code 7. It meets the 0 to at
least 12 dB of the block budget (edesel receiver architecture, section Analog blocks) at every
corner and wire load except ss_0p665v_125c with doubled wires, where code 7 gives 11.9 dB (11.7 dB
with the binary-weighted trim, 12.3 dB before any trim). The trim's pushes load the outputs and
lower the DC gain at code 0 by 1.3 to 1.4 dB against the binary-weighted trim, and by 2.7 dB
against no trim at ss_0p665v_125c, and the loss of gain at low frequency raises the boost by up to 0.2 dB (failure
note "Front end: the common offset trim lowers the gain and the linear output"). The step from
code 3 to code 4 is the largest, because the most significant shunt sets the degeneration of the
lower four codes (failure note "Boost codes 0 to 3 gave almost no peaking"). Doubled wires lower
the boost of each code by at most 0.4 dB. One AC run takes 14 to 23 s of CPU time.

Bias and linearity
~~~~~~~~~~~~~~~~~~

The stage currents and the output common mode come from the operating point of the same AC runs and
are equal at both wire loads. The second stage's figure is the current of its loads and bias
resistor, which the trim's pushes share. The linear output is the differential output at which
the gain has fallen 1 dB below its small-signal value, from the DC transfer bench
(``make frontend-linearity``, a DC sweep of the input from -0.8 to 0.8 V differential in 2 mV
steps, 801 points a code) with the slicer clocks held low. Every row comes from the front end with
the common offset trim (the steering pair) at code 64, one run a corner and wire load into
``build/sim/ctle-lin-<corner>-w<wscale>/``, and both wire loads gave equal figures at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 current
     - Stage 2 current
     - Output common mode
     - Linear output, codes 0 to 7 (mVppd)
   * - tt_0p70v_25c
     - 1.50 mA
     - 1.47 mA
     - 0.523 V
     - 330 328 329 327 318 315 301 281
   * - ss_0p665v_125c
     - 1.15 mA
     - 1.16 mA
     - 0.497 V
     - 278 277 275 272 253 248 229 216
   * - ss_0p665v_m40c
     - 1.05 mA
     - 1.05 mA
     - 0.514 V
     - 302 303 301 302 301 300 289 271
   * - ff_0p735v_m40c
     - 2.02 mA
     - 1.97 mA
     - 0.546 V
     - 373 374 375 375 369 367 347 289

The 300 mVppd linear output of the block budget is missed at every corner. Code 7 compresses at
216 mVppd at ss_0p665v_125c, where every code lies below 300 mVppd, 271 mVppd at ss_0p665v_m40c,
281 mVppd at tt_0p70v_25c and 289 mVppd at ff_0p735v_m40c. The binary-weighted trim missed it at
ss_0p665v_125c only (251 mVppd at code 7), and before any trim the same bench gave 467 to
301 mVppd over the corners and codes. The trim's pushes sit under VDD with less than 150 mV of
headroom at the slow corners and carry about 0.45 mA each there, more than twice the
binary-weighted trim's, so they load the outputs and enter triode on the rising side of a large
swing (failure note "Front end: the common offset trim lowers the gain and the linear output").
The trim also lowers the output common mode by 15 to 21 mV at code 64. The first stage draws
2.02 mA at ff_0p735v_m40c, above the 2 mA a stage of the block budget, and 1.50 mA at typical. Codes 6 and 7 at ss_0p665v_125c compressed at 278 and
260 mVppd before the first stage took its present load, bias and degeneration, and the attempts
that led there are listed in the front-end bench, section Attempts on the linear output.

Eye against boost code
~~~~~~~~~~~~~~~~~~~~~~

The eye bench (``make frontend-eye``) sends 192 UI of PRBS-7 at 0.8 Vppd from the far-end source
through the board channel model into the front end, and folds the CTLE output over the last
144 UI (from 3 ns). The slicers are clocked by the bench phases, so their kickback is in the eye.
The eye height is the inner opening, and the eye width is the open fraction of the UI at the level
midway between the inner rails. Each cell gives the height in mVppd and the width in UI. These
runs were made before the common offset trim was added to the front end. With the trim at code
64, code 6 at ss_0p665v_125c gave 258.6 mVppd and 0.814 UI with single wires and 237.3 mVppd and
0.806 UI with doubled wires (``FRONTEND_EYE_CODES=6``, into ``build/sim/ctle-eye-ss125-w<wscale>/``),
against 299 mVppd and 0.82 UI, and 284 mVppd and 0.81 UI, in the table. No other code or corner
was repeated.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Best code
     - CPU time
   * - tt_0p70v_25c
     - 1
     - 49 / 0.19
     - 47 / 0.26
     - 41 / 0.10
     - 94 / 0.38
     - 265 / 0.71
     - 361 / 0.84
     - 381 / 0.86
     - 335 / 0.77
     - 6
     - 1242 s
   * - tt_0p70v_25c
     - 2
     - 43 / 0.15
     - 47 / 0.24
     - 42 / 0.11
     - 80 / 0.36
     - 251 / 0.71
     - 347 / 0.83
     - 377 / 0.86
     - 333 / 0.76
     - 6
     - 1177 s
   * - ss_0p665v_125c
     - 1
     - 45 / 0.18
     - 39 / 0.26
     - 53 / 0.33
     - 74 / 0.40
     - 219 / 0.73
     - 291 / 0.85
     - 299 / 0.82
     - 269 / 0.70
     - 6
     - 1469 s
   * - ss_0p665v_125c
     - 2
     - 31 / 0.15
     - 43 / 0.10
     - 58 / 0.28
     - 54 / 0.35
     - 201 / 0.72
     - 274 / 0.84
     - 284 / 0.81
     - 252 / 0.69
     - 6
     - 496 s + 458 s
   * - ss_0p665v_m40c
     - 1
     - 63 / 0.18
     - 55 / 0.25
     - 74 / 0.33
     - 119 / 0.41
     - 343 / 0.77
     - 440 / 0.88
     - 414 / 0.79
     - 358 / 0.66
     - 5
     - 558 s + 522 s
   * - ss_0p665v_m40c
     - 2
     - 44 / 0.15
     - 59 / 0.22
     - 78 / 0.29
     - 90 / 0.37
     - 320 / 0.76
     - 420 / 0.87
     - 398 / 0.77
     - 342 / 0.64
     - 5
     - 545 s + 590 s
   * - ff_0p735v_m40c
     - 1
     - 35 / 0.09
     - 34 / 0.08
     - 63 / 0.16
     - 72 / 0.30
     - 205 / 0.62
     - 291 / 0.75
     - 347 / 0.89
     - 293 / 0.85
     - 6
     - 580 s + 624 s
   * - ff_0p735v_m40c
     - 2
     - 35 / 0.08
     - 34 / 0.09
     - 62 / 0.16
     - 64 / 0.29
     - 200 / 0.62
     - 285 / 0.75
     - 345 / 0.88
     - 292 / 0.84
     - 6
     - 1235 s

.. image:: plots/ctle_eye_vs_code.png
   :width: 90 %

Every cell comes from the schematic, without mismatch or noise, with PRBS-7 from seed 0x7f. The
single-wire rows at tt_0p70v_25c and ss_0p665v_125c are runs of all eight codes made before the
others. The other rows are one run of codes 0 to 3 and one of codes 4 to 7 (two CPU times), or
one run of all eight, into ``build/sim/frontend-frontend_eye-<corner>-w<wscale>`` at commit
e47d0c6. Codes 4 to 7 of those rows had been run before as well, on older bench phases and an
older retimer load, and agree with the new runs within the rounding of the table except
ff_0p735v_m40c code 7 with single wires (294 mVppd before). ``make frontend-eye-table`` writes
the plot's table from this one and the run folders, and ``make frontend-eye-plot`` draws it.

Codes 0 to 3 leave the eye at most 119 mVppd and 0.41 UI, and at ss_0p665v_125c with doubled wires
below the specification's 60 mVppd and 0.35 UI, so the board channel needs code 4 or above. Every
code from 4 to 7 opens more than 60 mVppd and 0.35 UI at both slow corners with both wire loads.
Codes 5 and 6 give the best eye at every corner. Doubled wires lower the best eye by 2 to
20 mVppd and never change the best code. The eyes fold 144 UI a code (one 127-bit PRBS-7 period
and 17 bits more). One code costs about 2 to 3 CPU minutes.

Return loss
~~~~~~~~~~~

Return loss is the highest SDD11 from 0.1 to 8 GHz (AC analysis, 159 points) over all eight codes
and both held clock levels, into a 100 ohm differential port through the board's coupling
capacitors, from the sign-off bench ``return_loss``. Every figure comes from the schematic with
the common offset trim (the steering pair on R-2R ladders) at code 64, one ``signoff sim`` run of
the bench at each corner, which runs both wire loads, into ``build/sim/ctle-rl-<corner>/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale 1
     - wscale 2
     - Worst code
   * - tt_0p70v_25c
     - -13.94 dB
     - -13.64 dB
     - 7
   * - ss_0p665v_125c
     - -11.34 dB
     - -11.08 dB
     - 7
   * - ss_0p665v_m40c
     - -11.31 dB
     - -11.05 dB
     - 7
   * - ff_0p735v_m40c
     - -14.77 dB
     - -14.58 dB
     - 0

Every corner meets the specification's -10 dB with both wire loads. The worst point is at 8 GHz
at every corner, with the clocks held low, except at ss_0p665v_125c with doubled wires, where it
is with the clocks held high. Neither the binary-weighted trim nor the steering pair moved a
figure by more than 0.01 dB from the sign-off run at commit 3f5ac09, which had no trim. Doubled
wires raise the worst SDD11 by 0.19 to 0.30 dB. A run took 5.2 to 8.3 s of ngspice analysis time
(``ngspice_cpu_s``), 55 s for the eight runs.

Common offset trim
~~~~~~~~~~~~~~~~~~

``ctle_offset`` moves the differential output of the second stage to cancel the CTLE's own offset,
which reaches all four slicers alike. An NMOS pair of 72 fins a side steers the current of a
144-fin tail between the two outputs, and two 68-fin PMOS pushes return about half of that current
to each output, so the differential output moves by up to the tail current times the load while
the common mode stays near where the stage puts it. The pair is degenerated by 60 ohm a side. Its
gates hang on two complementary 7-bit R-2R ladders of 7.5 and 15 kohm. The p ladder's legs hang on
the code pins c6..c0 and the n ladder's on inverters of the same pins, and a 5.9 kohm lift to VDD
on each ladder's top sets the gate swing to 0.44 of the ladder's range about 0.78 VDD. The code is
offset binary: code 0 gives the most negative output, code 127 the most positive, and code 64 lies
about half a step above zero. The resistors and the drivers of the code pins set the steps, so the
mismatch of the pair, the tail and the pushes shifts the trim's offset and gain and never its
monotonicity, and the pair's transfer compresses gently towards both ends. A 7.2 kohm resistor from
VDD feeds a 4-fin NMOS diode, which biases the tail directly and the pushes through a replica leg
and a 4-fin PMOS diode, so the trim gain follows the ratio of that resistor to the stage's load.
Each bias line carries 1 pF. The inverters are scaled with their bit's weight (2 to 64 fins), so
their on-resistance errs a carry by a fraction of a step. The cell has 22 devices and adds no wire
estimate, because it is placed at the stage's loads.

A complementary pair, with a PMOS pair on its own tail in place of the pushes, would give the same
swing for half the current. It was not built, because a full-scale code raises one output to
within about 90 mV of VDD at the slow corners, which leaves no room for a PMOS tail and a PMOS pair
in series above it.

The trim's range must be at least ±160 mV at the corner of least trim gain. That is four times
the 40 mV standard deviation of the seed means in the slicer offset run at typical (section Offset
over mismatch), which is the CTLE's share of the offset at its output. The step must be at most
6 mV at the corner of most gain, the code monotonic, the output settled within one clock period
(125 ps) after a full-scale code change, and the common mode moved by at most 20 mV over the
codes, with at most 0.3 mA of current (edesel receiver architecture, section Analog blocks).

The trim bench (``make ctle-offset``) runs the front end at boost code 6 with the line idle and
the lane's load with its clocks held low. It sweeps the code through all 128 values
and then steps it from 0 to 127 and back in a transient. The common mode against no trim is the
difference from the same front end with the trim stripped out, and the added supply is the
difference of the two supply currents, which is the tail current, the reference and replica
branches and the current of the ladders' lifts. The largest and smallest steps name the upper
code of the step. Settling runs from the middle of the code edge to the last time the output lies
more than half a mean step from its final level. Every row is one run of the schematic without
mismatch or noise, into ``build/sim/ctle-offset-<corner>-w<wscale>/``, and CPU is ngspice's user
time of both decks of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Range, code 0 and 127 (mV)
     - Code 64 (mV)
     - Largest step (mV, upper code)
     - Smallest step (mV, upper code)
     - Common mode, code 64 (V)
     - Common-mode span (mV)
     - Against no trim (mV)
     - Added supply (mA)
     - Settling, rise and fall (periods)
     - CPU (s)
   * - tt_0p70v_25c
     - 1
     - -205.8, +205.9
     - +2.00
     - 4.10 (72)
     - 1.76 (127)
     - 0.523
     - 13.7
     - -33.1 to -19.4
     - 1.408
     - 0.66, 0.67
     - 46
   * - tt_0p70v_25c
     - 2
     - -205.8, +205.9
     - +2.00
     - 4.10 (72)
     - 1.76 (127)
     - 0.523
     - 13.7
     - -33.1 to -19.4
     - 1.408
     - 0.72, 0.73
     - 55
   * - ss_0p665v_125c
     - 1
     - -167.1, +167.2
     - +1.62
     - 3.28 (72)
     - 1.64 (127)
     - 0.497
     - 10.2
     - -29.1 to -18.9
     - 1.036
     - 0.88, 0.88
     - 36
   * - ss_0p665v_125c
     - 2
     - -167.1, +167.2
     - +1.62
     - 3.28 (72)
     - 1.64 (127)
     - 0.497
     - 10.2
     - -29.1 to -18.9
     - 1.036
     - 0.96, 0.96
     - 35
   * - ss_0p665v_m40c
     - 1
     - -199.2, +199.3
     - +2.02
     - 4.12 (72)
     - 1.34 (127)
     - 0.514
     - 17.8
     - -33.2 to -15.4
     - 1.036
     - 0.75, 0.75
     - 92
   * - ss_0p665v_m40c
     - 2
     - -199.2, +199.3
     - +2.02
     - 4.12 (72)
     - 1.34 (127)
     - 0.514
     - 17.8
     - -33.2 to -15.4
     - 1.036
     - 0.83, 0.84
     - 95
   * - ff_0p735v_m40c
     - 1
     - -238.2, +238.4
     - +2.36
     - 4.85 (72)
     - 1.80 (127)
     - 0.546
     - 15.3
     - -36.4 to -21.1
     - 1.971
     - 0.53, 0.53
     - 68
   * - ff_0p735v_m40c
     - 2
     - -238.2, +238.4
     - +2.36
     - 4.85 (72)
     - 1.80 (127)
     - 0.546
     - 15.3
     - -36.4 to -21.1
     - 1.971
     - 0.56, 0.57
     - 66

The least trim gain is at ss_0p665v_125c, where the range is ±167.1 mV, 4 % above the budget, and
the most is at ff_0p735v_m40c, where the largest step is 4.85 mV. With every code pin driven through
100 ohm, as in the bench, every step is positive at every corner, so the code is monotonic. The p
ladder's legs hang on the pins themselves, so a driver's output resistance adds to its leg, and from
the logic's standard-cell outputs the step from code 63 to 64 is negative at every corner and the
code is not monotonic. That was found with operating points of the front end at every code, each pin
behind the output resistance of the kit's BUFx2_ASAP7_75t_L for its level, a run that no bench of
this project makes; every bench of the project drives the pins through 100 ohm and none shows it.
The largest step lies at code 72 at every corner, near the middle of the range, where the pair's
transfer is steepest. The smallest steps lie at the ends of the range, where the pair compresses,
and are 1.34 mV or more. Doubled wires change none of the DC figures and only the settling, and
every run settles within the period, the slowest in 0.96 periods at ss_0p665v_125c with doubled
wires. The common mode bends down towards both ends of the range, because the pair's common
source follows the higher gate there and the tail's drain voltage grows. The span is largest at
ss_0p665v_m40c (17.8 mV) and stays inside the 20 mV of the budget at every corner. Each push
is mirrored at 17 parts to the tail's 36, a little under half, which leaves the rising output's
push some headroom, so the common mode lies 15.4 to 36.4 mV below that of the front end without
the trim.

Two block budgets are missed. The code is not monotonic from the logic's standard-cell outputs
(above). The trim adds 1.036 mA at both slow corners and 1.971 mA at
ff_0p735v_m40c to the front end's supply, against 0.3 mA, because one tail current sets the range
on loads of 200 to 300 ohm and a bias that follows (VDD - Vgs) / R draws 1.9 times more at the
fast corner (failure note "Common offset trim: supply current above 0.3 mA"). The pushes, which
carry more than twice the current of the binary-weighted trim's, also cost the front end its
linear output at every corner and its boost with doubled wires at ss_0p665v_125c (sections Boost
and Bias and linearity).

The table carries no mismatch. Five runs of the bench at ss_0p665v_125c with single wires put
10 mV of threshold mismatch on every device of the front end and the load (``CTLE_OFFSET_SEED``,
seeds of the slicer offset run, into ``build/sim/ctle-mm-ss125-seed<seed>/``). Seed 7 was run on
the binary-weighted trim as well, whose sweep found no operating point at code 121, so its deck
was swept to code 120 only. Steps name the upper code.

.. list-table::
   :header-rows: 1

   * - Cell
     - Seed
     - Code 64 (mV)
     - Range, code 0 and 127 (mV)
     - Smallest step (mV, upper code)
     - Largest step (mV, upper code)
   * - binary weighted
     - 7
     - +24.57
     - -126.33 at code 0, sweep to code 120
     - -3.60 (112)
     - 14.36 (32)
   * - steering pair
     - 7
     - +15.69
     - -145.70, +173.42
     - 1.61 (127)
     - 3.08 (72)
   * - steering pair
     - 1
     - -6.83
     - -158.83, +163.32
     - 1.37 (1)
     - 3.16 (72)
   * - steering pair
     - 4
     - -26.04
     - -196.76, +144.02
     - 1.70 (127)
     - 3.36 (72)
   * - steering pair
     - 11
     - +9.96
     - -162.41, +168.49
     - 1.59 (127)
     - 3.19 (56)
   * - steering pair
     - 17
     - +23.91
     - -157.00, +193.83
     - 1.62 (127)
     - 3.46 (48)

The binary-weighted trim jumped by about 14 mV at each carry of bit 5 or 6 and fell back by about
3 mV at each carry of bit 4 with this seed, and its common search in the slicer offset run ended
just below code 32 (failure note "Common offset trim that jumps at a carry under mismatch"). On
the steering pair every seed stays monotonic with a smallest step of at least 1.37 mV, and its
largest step lies within 0.2 mV of the one without mismatch. The mismatch of the front end and the
trim moves code 64 by -26.04 to +23.91 mV, and every seed reaches at least 144.0 mV on either side
of zero. In a ``slicer_offset`` run of seeds 1 to 20 at ss_0p665v_125c with single
wires on this trim (``build/sim/offset-ss125/``), seed 7 ended its common search at code 52, no
trim was pinned, and the worst residual was 4.98 mV (seed 2, e1).

Slicer
------

The slicer is a StrongARM latch with an output stage that holds the decision for the whole
125 ps period, so q changes once a cycle, shortly after each rising edge of clk. The 16-fin NMOS
input pair integrates while clk is high, and the latch precharges while it is low. q is high when
inp was above inn at the sampling instant. The output stage drives q and qb from the latch nodes
through separate pull-up and pull-down devices, and two weak keepers hold them through the
precharge (failure note "Slicer output latch too slow to set").

The trim is a second input pair of 8 fins on the same tail and drains. Each trim gate hangs on a
7-bit R-2R ladder of 50 and 100 kohm, lifted by 19 kohm to vdd and pulled by 140 kohm to vss, so
that it swings a quarter of the ladder's range about 0.55 V through 12.5 kohm. The p ladder's legs
hang on the code pins t6..t0, which carry the level u (0 to 127, offset binary) straight from the
logic, and the n ladder's legs hang on inverters of the same pins, sized 12, 6 and 3 fins for bits
6, 5 and 4 and 1 fin below. The gates thus move apart about one common mode, level 64 sits half a
step above zero trim, and a higher level acts like a positive input. No capacitor holds the
gates, so a kick from the latch is gone within the period. A capacitor of 0.25 fF from clk to each
gate lifts it by about the step that the falling tail takes off it at the clock edge, which
otherwise cut the trim gain by four. The cell has 43 devices and no code conversion.

Every figure below comes from the slicer benches (``benches/slicer``), one ``signoff sim`` run of
each bench at one corner and wire load, on the schematic without mismatch. The clock is a 12 ps
pulse through 100 ohm, and the line comes from ideal sources through 500 ohm with 8 fF of wire a
leg. The code pins are static sources behind 100 ohm. q drives the lane's next stage, a retime_ff,
and 4 fF of wire, and qb 4 fF of wire. The line sits at the CTLE output common mode of its corner,
found from the front end's operating point with the line idle and the common offset code at 64.
The trim level is 64 except in the trim bench.

.. list-table::
   :header-rows: 1
   :widths: 12 34 34 20

   * - Bench
     - Stimulus
     - Figure
     - Decisions judged
   * - resolution
     - ±5 mV, sign alternating every cycle, six cycles
     - worst clock to q of q rising and of q falling, from clk at half supply to q at half supply
     - 6, one a cycle, in one run of 9 periods
   * - trim
     - static input, 21 levels (both ends and both sides of the carries of bits 4, 5 and 6),
       each bisected over ±200 mV in 12 halvings, or over ±8 mV about the level before in 9
     - range about level 64, largest step between adjacent measured levels, monotonicity
     - the third decision of each bisection run, 9 or 12 a level
   * - aperture
     - line step of ±50 mV with 15 ps edges, moved against the third clock edge by
       bisection over ±40 ps
     - time from clk at half supply to the instant at which the line must cross zero for the
       decision to flip
     - the third decision of each bisection run, 10 for each step direction
   * - supply
     - ±30 mV alternating every cycle at 8 GHz, eight periods averaged
     - current from vdd and from the code pins at vdd, clock pin load from the charge of one
       rising edge
     - none, in one run of 12 periods

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - Figure
     - wscale
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
   * - Line common mode (V)
     - 1, 2
     - 0.543
     - 0.511
     - 0.530
     - 0.570
   * - Clock to q rising at 5 mV (ps)
     - 1
     - 27.0
     - 37.9
     - 34.7
     - 19.5
   * - Clock to q falling at 5 mV (ps)
     - 1
     - 28.2
     - 38.6
     - 36.6
     - 20.9
   * - Clock to q rising at 5 mV (ps)
     - 2
     - 31.8
     - 47.5
     - 41.5
     - 22.3
   * - Clock to q falling at 5 mV (ps)
     - 2
     - 31.9
     - 46.2
     - 42.0
     - 23.0
   * - Trim range about level 64 (mV)
     - 1
     - ±102.6
     - ±116.7
     - ±109.7
     - ±88.2
   * - Trim range about level 64 (mV)
     - 2
     - ±100.0
     - ±112.0
     - ±104.1
     - ±88.1
   * - Largest trim step (mV)
     - 1
     - 1.80
     - 2.02
     - 1.92
     - 1.52
   * - Largest trim step (mV)
     - 2
     - 1.77
     - 2.42
     - 1.92
     - 1.52
   * - Trim monotonic
     - 1
     - yes
     - yes
     - yes
     - yes
   * - Trim monotonic
     - 2
     - yes
     - yes
     - yes
     - yes
   * - Aperture delay at the pins, line falling (ps)
     - 1
     - 3.70
     - 4.56
     - 4.48
     - 2.80
   * - Aperture delay at the pins, line rising (ps)
     - 1
     - 3.94
     - 4.88
     - 4.79
     - 3.05
   * - Aperture delay at the pins, line falling (ps)
     - 2
     - 3.89
     - 4.24
     - 4.47
     - 2.92
   * - Aperture delay at the pins, line rising (ps)
     - 2
     - 4.20
     - 4.63
     - 4.86
     - 3.15
   * - Aperture delay at the source, line falling (ps)
     - 1
     - -0.20
     - 0.04
     - -0.04
     - -0.43
   * - Aperture delay at the source, line rising (ps)
     - 1
     - 0.04
     - 0.35
     - 0.27
     - -0.20
   * - Current from vdd (µA)
     - 1
     - 117.0
     - 112.4
     - 105.8
     - 127.7
   * - Current from the code pins (µA)
     - 1
     - 1.5
     - 1.2
     - 1.2
     - 2.0
   * - Supply current with the code pins (µA)
     - 1
     - 118.5
     - 113.6
     - 107.0
     - 129.7
   * - Current from vdd (µA)
     - 2
     - 144.2
     - 142.3
     - 136.4
     - 150.7
   * - Current from the code pins (µA)
     - 2
     - 1.5
     - 1.2
     - 1.2
     - 2.0
   * - Supply current with the code pins (µA)
     - 2
     - 145.7
     - 143.5
     - 137.6
     - 152.7
   * - Clock pin load (fF)
     - 1
     - 2.96
     - 2.77
     - 2.69
     - 3.32
   * - Clock pin load (fF)
     - 2
     - 2.96
     - 2.76
     - 2.69
     - 3.31

The block budget asks for a trim range of at least ±80 mV at the corner of least trim gain, a step
of at most 2.5 mV at the corner of most, monotonic, a resolution of 5 mV within 40 ps at the slow
corners with both wire loads, and at most 0.15 mA with the current that the trim draws from its code
pins. The range is taken about level 64, where the common offset search leaves every slicer. The
trim gains least at ff_0p735v_m40c (±88.2 mV) and most at ss_0p665v_125c (largest step 2.02 mV), and
it is monotonic in every run, so the trim budget is met. With doubled wires the range is ±88.1 to
±112.0 mV and the largest step 2.42 mV. The steps at the carries of bits 4, 5 and 6 stay within the
spread of the others, except at the carry of bit 6 at ss_0p665v_125c with doubled wires (2.42 mV
from level 63 to 64 and 1.55 mV from 64 to 65), where the inverters are weakest.

The resolution with single wires is met at both slow corners, about 1 ps slower than with the
6-bit trim. With doubled wires it is missed as before, and by about 1 ps more: 47.5 ps at
ss_0p665v_125c and 42.0 ps at ss_0p665v_m40c against 40 ps (46.5 and 41.4 ps with the 6-bit
trim). The trim pair now conducts fully while it integrates, and the CTLE output common mode at
ss_0p665v_125c fell from 0.516 to 0.511 V with the common offset trim in the front end. The two were
not separated.

The supply current includes the current that the code pins at vdd feed into the p ladder, 1.2 to
2.0 µA at level 64. It is met in every run but one: with doubled wires at ff_0p735v_m40c the slicer
draws 150.7 µA from vdd and 2.0 µA from its code pins, 152.7 µA against 150 µA (131.8 µA with the
6-bit trim). About 20 µA of it flows statically through the lift resistors into the ladders and the
pull-down resistors. Ladders and dividers of twice the resistance would halve that, and were not
tried. The clock pin load rose by about 0.5 fF with the two 0.25 fF capacitors from clk.

The aperture delay at the pins applies in the lane, where the CTLE output sits at the slicer pins.
Referred to the bench source it includes the bench's 500 ohm and 8 fF, which delay the line by
about 4 ps.

The flip of a slicer among its lane neighbours moves with the sign of its recent inputs by more
than the specification's 1 mV in five of the eight runs. The ``slicer_history`` bench
(``benches/slicer_history``) measures d0 and d1 at levels 4, 123 and 64 after 16 periods of
+50 mV and of −50 mV. Each test value is settled on the line before the measured sample and held
past the aperture, and the neighbours sit at the ends of the trim range, so that they decide the
same after both histories. Each figure is the largest change of the four flips in mV, with the
level where it lies, from the sign-off run of ``.ci/run`` in a clean clone of commit 505cbbb, on
the schematic. A change at level 64 is known to about 0.2 mV and one near the ends of the range to
about 0.7 mV.

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - Figure
     - wscale
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
   * - Flip change with the history (mV, level)
     - 1
     - 1.20 (64)
     - 3.05 (64)
     - 1.44 (123)
     - 3.86 (4)
   * - Flip change with the history (mV, level)
     - 2
     - 1.89 (4)
     - 1.00 (4)
     - 1.00 (4)
     - 0.75 (123)

At level 64 the slicer's own decisions follow the history, and the flip lies higher after +50 mV
than after −50 mV, so a run of ones makes the next one harder to get (3.05 mV at ss_0p665v_125c).
Near the ends of the trim range the decisions are the same after both histories, and the flip
still follows the level of the line, by up to 3.86 mV at ff_0p735v_m40c. Runs with two periods of
history gave 1.67 mV there and agreed with 16 periods within 0.03 mV at level 64 at typical and at
ss_0p665v_125c (bench README), so part of the history near the ends of the range is slower than two
periods. The earlier figures of up to more than 10 mV came in large part from the timing of the
bench's first version, which moved the line during the measured slicer's aperture. The failure
note "Slicer flip that follows its recent inputs" gives both and the attempts on the cause.

A resolution run takes 4 to 5 s of CPU time, a supply run 5 to 7 s, an aperture run 33 to 44 s,
a trim run of 21 levels 307 to 368 s, on a machine shared with other runs. A history run of 16
periods took 435 to 682 s in the sign-off run at 505cbbb (against a budget of 30 s).

Offset over mismatch
~~~~~~~~~~~~~~~~~~~~

The ``slicer_offset`` bench calibrates the lane's offset trims through the front end with the line
idle, in the two steps of the logic, and measures the offset that each slicer is left with, for the
fixed mismatch seeds 1 to 20 (seed 1 is the lane's own). Every device of the termination, both CTLE
stages, the common offset trim, the four slicers and the clock buffers and retiming rank behind them
carries a ``delvtrand`` of 10 mV sigma, so the calibration sees the CTLE's own offset and the
slicers' together, as the logic's calibration does. Each seed is one deck at boost code 6 in one
ngspice process, and two seeds run at a time.

Inside one transient the common code is found first by successive approximation from 64, with the
four slicers at level 64, each trial judged by the sum of one decision of each slicer against two.
The four slicer levels are then found at once with the common code held, each trial judged by that
slicer's next decision. Both trims settle within a clock period, so a trial waits only for the next
clock edge, and a slicer trial takes one period. On seed 1 the level search is repeated with the
common code moved by 6 codes, which gives each slicer's trim gain. The far end then drops and ramps
through the flips, and a slicer's residual is its flip on the ramp less the CTLE's mean idle output
over the level search, which refers it to the slicer input. The fine part of the ramp rises about
1.5 mV a period at the CTLE output, with one decision a slicer a period. The search keeps the
highest level whose decisions stay below half, so a residual lies between 0 and one trim step where
the slicer's decisions at idle agree with those on the ramp. The bench's README gives the schedule
and its checks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wires
     - Worst residual
     - Seed, slicer
     - Codes (cos; d0, d1, e0, e1)
     - From low/high end
     - CTLE share sigma
     - Largest distance from median (seed)
     - CPU
   * - tt_0p70v_25c
     - single
     - +3.45 mV
     - 17, e1
     - 47; 67, 85, 61, 70
     - 47/80, 67/60, 85/42, 61/66, 70/57
     - 28.9 mV
     - 69.9 mV (4)
     - 672 s
   * - tt_0p70v_25c
     - doubled
     - -3.32 mV
     - 4, d1
     - 74; 68, 65, 108, 56
     - 74/53, 68/59, 65/62, 108/19, 56/71
     - 28.9 mV
     - 72.1 mV (4)
     - 494 s
   * - ss_0p665v_125c
     - single
     - +4.98 mV
     - 2, e1
     - 66; 77, 69, 56, 63
     - 66/61, 77/50, 69/58, 56/71, 63/64
     - 21.5 mV
     - 80.6 mV (4)
     - 410 s
   * - ss_0p665v_125c
     - doubled
     - -8.19 mV
     - 4, e0
     - 75; 67, 65, 112, 56
     - 75/52, 67/60, 65/62, 112/15, 56/71
     - 21.5 mV
     - 98.4 mV (4)
     - 501 s
   * - ss_0p665v_m40c
     - single
     - +4.36 mV
     - 6, d1
     - 58; 76, 82, 48, 65
     - 58/69, 76/51, 82/45, 48/79, 65/62
     - 30.9 mV
     - 69.5 mV (4)
     - 560 s
   * - ss_0p665v_m40c
     - doubled
     - -8.77 mV
     - 2, e0
     - 66; 71, 64, 56, 67
     - 66/61, 71/56, 64/63, 56/71, 67/60
     - 30.9 mV
     - 64.7 mV (4)
     - 514 s
   * - ff_0p735v_m40c
     - single
     - -7.52 mV
     - 17, d0
     - 51; 67, 85, 58, 69
     - 51/76, 67/60, 85/42, 58/69, 69/58
     - 36.2 mV
     - 61.6 mV (4)
     - 575 s
   * - ff_0p735v_m40c
     - doubled
     - +3.26 mV
     - 2, e0
     - 65; 70, 65, 49, 66
     - 65/62, 70/57, 65/62, 49/78, 66/61
     - 36.2 mV
     - 61.2 mV (4)
     - 614 s

Every row comes from the schematic with junction estimates and wire loads and the mismatch of seeds
1 to 20, without noise, on the steering-pair common trim, one ``signoff sim`` run of the bench at
each corner and wire load (at commit 37d4e04 of the cell for ss_0p665v_125c, ss_0p665v_m40c and
ff_0p735v_m40c with single wires, and at commit 0dce814 with the solver fallback below for
typical and ff_0p735v_m40c with doubled wires), at the bench's tolerance (gear, reltol 1e-4, 2 ps
step limit with a fallback to 1 ps). The eight runs were repeated at commit 6782468, whose bench
starts every seed from a stored operating point and ends it 120 ps earlier (``build/sim/offset-f-*``),
and gave every figure of the table again except the CPU, which is theirs. The worst residual is the largest magnitude over the 80
slicers of a run, given with its sign, and the codes are the common code and the four slicer levels
of that seed, each counted from 0 and from 127. The CTLE's share is its idle output with the common
code and every slicer at 64, and its standard deviation is taken over the 20 seeds. The largest
distance from the median is that of a slicer's own offset (its flip at level 64 against the
trimmed CTLE output) from the median of its seed's four, at the trim gain that seed 1's second
level search gives. CPU is ngspice's analysis time of the 20 seeds, two at a time, and of the start
point, on a machine that three other benches shared, so it is an upper bound.

The specification's rows hold the worst residual at 10 mV at every corner with both wire loads, and
every run meets them, from 3.26 mV (ff_0p735v_m40c, doubled wires) to 8.77 mV (ss_0p665v_m40c,
doubled wires). No trim is pinned in any run, and the worst seed's codes stay at least 15 levels
from either end of their range. The common trim's steps are set by its resistor ladders, so it
stays monotonic under mismatch, and the common search lands near the median of the four slicers
(failure note "Common offset trim that jumps at a carry under mismatch", which also gives the
binary-weighted trim's jump at the carry of bit 5 that pinned e0 of seed 7 at 16.17 mV in the
sign-off run at 42d4d8f). Seed 7 now ends its common search at code 52 at ss_0p665v_125c and keeps
1.56 mV. The stretch row of 5 mV is met at typical and at both slow corners with single wires, and
missed with doubled wires at both slow corners (8.19 and 8.77 mV) and at ff_0p735v_m40c with single
wires (7.52 mV). Residuals beyond one trim step (1.3 to 2.4 mV) remain, because the slicer's flip
leans on its recent inputs by 1 to 3 mV (the ``slicer_history`` rows in the Slicer chapter above)
and on a neighbour's decision.

On seed 3 at typical the operating point of the offset deck failed with the KLU solver and was
found by ngspice's default solver. Every deck of the characterisation helpers, which this bench
uses, is therefore run once more without KLU when its operating point fails, and the deck and limit
are written to ``solver_fallbacks.txt`` in the seed's folder (failure note "Slicer offset run at
typical: no operating point for seed 3 with the steering-pair trim").

The CTLE's own offset at the slicers has a standard deviation of 21.5 mV (ss_0p665v_125c) to
36.2 mV (ff_0p735v_m40c) over the seeds, which the common code takes. The largest distance of a
slicer's own offset from its seed's median is 61.2 to 98.4 mV over the runs, inside the slicer
trim's reach (±88.1 to ±116.7 mV) at every corner. The runs at 6782468 took 410 to 672 s of
ngspice analysis a run (198629 to 261808 Newton iterations), and those at 37d4e04 and 0dce814 446
to 1167 s, against the 4 CPU minutes that the architecture gives the bench (section Benches and
rows). The bench on the binary-weighted common trim took 1560 to 2141 s a run in the sign-off
run at commit 42d4d8f, and the earlier bench on the six-bit trim 2568 to 3263 s a run.

The lane was run once outside the sign-off run on seed 2 at ss_0p665v_m40c with doubled wires
(``make lane-seed SEED=2 CORNER=ss_0p665v_m40c WSCALE=2``, commit e5a2da1), the run and seed with
the worst residual of the table above, on the codes that the logic found on the model for that
seed (common code 66, levels 73, 65, 53 and 67, data code 2, edge code 6). It carried 128 PRBS-7
bits with no error and no edge error, with an eye of 294.3 mV and 0.840 UI at the CTLE output, a
residual of 4.59 mV (d0) with the logic's trims, an even/odd skew of 0.08 ps, and the model within
5.3 % on eye height and 1.0 % on sampling margin. Its characterisation found the operating point of
the threshold deck only without KLU (the solver fallback above). The lane on seed 17 at
ss_0p665v_m40c, run on the binary-weighted common trim, carried PRBS-7 without error but failed its
residual check at the trim's carry (failure note "Lane residual offsets of one sign from the common
code's carry"), and it was not run again.

Phase-select mux
----------------

``phase_mux16`` passes one of the 16 phases to clkp and the opposite phase to clkn. Code k selects
ph(k) and ph((k+8) mod 16). The select arrives from the logic as a Gray code, so a step changes
one bit and the decode never passes through a third code. The code is decoded to 16 one-hot lines
before any synchronisation. Line j is synchronised by two dynamic flops on the rising edge of
ph(j+8), the complement of its own phase, so its enable changes only while ph(j) is low. The
enable is q1 or q2. It rises after one edge and falls after two, so a new line is on one period
before the old one goes off. For that period the output is the or of two adjacent phases, which
widens one high phase by 7.8 ps and never drops or splits a pulse. A wrap from 15 to 0 is an
ordinary step. The clkn gate of each line takes the same enable through a clocked nand that holds
it through the high half of ph(j+8).

Both outputs have the same and-or tree of nand2 and nor2 levels. Every series stack is split into
two halves with the inputs in opposite order, so every line sees the same delay (failure note
"phase_mux: step size set by the position in the tree"). Three inverters drive each output, and
the rising edge is sped up to return the high time that the tree loses at ss_0p665v_125c. The tree
devices are three times the width that the step alone needs, so a threshold mismatch moves their
faster edges less, and a cross-coupled inverter pair on clkp and clkn ties each rising edge to the
other output's falling edge (failure note "Lane: even/odd skew set by the data mux's mismatch at the slow hot corner"). The
cell has 876 devices. Any deck that contains it needs ``.option rshunt=1e10``, because the nodes of the
dynamic flops float at the operating point. In the lane every mux output drives one slicer, one
clock_buffer input and 6 fF of wire.

The stepping bench (``make phase-mux``) drives the 16 phases from the tanh bench source behind
100 ohm with 12 fF of wire each, and the select from sums of tanh edges of 20 ps behind 200 ohm,
which set no breakpoint. Each output carries the lane's data-mux load: 6 fF of wire, a slicer, and
a clock_buffer with the four retime_ff cells, the retime_latch, clkdiv4 and their wires behind it.
The run starts from zero and uses the trapezoidal rule with a step limit of 3.906 ps, half the
phase spacing. Every time point then falls on one grid that repeats with every phase, so the
integration error of a settled edge is the same for every code and drops out of the step between
codes (failure note "Phase-mux bench: step figure set by the time grid"). The code is held at 0
for 611 ps, then steps up through every code and across the wrap, and down through every code and
back across the wrap. The 32 steps come one every 458 ps, and the run lasts 15.37 ns (about 123
periods of 8 GHz). An edge counts as settled from 430 ps after a select change.

Every figure is from the schematic without mismatch, one run a corner and wire load. Six rows come
from the sign-off run at commit 3f5ac09. The sign-off run holds no phase-mux run at tt_0p70v_25c
and ff_0p735v_m40c with doubled wires, and those two rows come from one ``signoff sim`` run of the
bench alone on the same deck. The supply is the mux alone, and CPU seconds are ngspice's analysis
time on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Largest step (ps)
     - Smallest step (ps)
     - Short pulses
     - Worst duty cycle (%)
     - Shortest period (ps)
     - Longest period (ps)
     - Supply (mA)
     - CPU (s)
   * - tt_0p70v_25c
     - 1
     - 7.82
     - 7.81
     - 0
     - 50.69
     - 115.01
     - 134.98
     - 0.426
     - 371
   * - tt_0p70v_25c
     - 2
     - 7.85
     - 7.80
     - 0
     - 50.82
     - 113.67
     - 136.25
     - 0.560
     - 237
   * - ss_0p665v_125c
     - 1
     - 7.87
     - 7.76
     - 0
     - 50.86
     - 111.91
     - 137.96
     - 0.427
     - 396
   * - ss_0p665v_125c
     - 2
     - 8.40
     - 7.22
     - 0
     - 50.52
     - 108.34
     - 141.19
     - 0.577
     - 330
   * - ss_0p665v_m40c
     - 1
     - 7.82
     - 7.80
     - 0
     - 50.95
     - 113.80
     - 136.15
     - 0.389
     - 375
   * - ss_0p665v_m40c
     - 2
     - 8.01
     - 7.61
     - 0
     - 50.84
     - 111.43
     - 138.41
     - 0.534
     - 329
   * - ff_0p735v_m40c
     - 1
     - 7.82
     - 7.81
     - 0
     - 50.58
     - 116.63
     - 133.37
     - 0.444
     - 402
   * - ff_0p735v_m40c
     - 2
     - 7.82
     - 7.81
     - 0
     - 50.38
     - 115.82
     - 134.18
     - 0.559
     - 291

No step went against the code, and no pulse was short or missing. Every row meets the
specification's 11 ps largest step (8.40 ps at worst, at ss_0p665v_125c with doubled wires) and the
50 ± 3 % duty cycle of the block budget. Doubled wires move the largest step by 0.53 ps at most
(ss_0p665v_125c) and by 0.03 ps or less at typical and at ff_0p735v_m40c. The supply is 0.39 to
0.44 mA a mux with single wires and 0.53 to 0.58 mA with doubled wires, against 1.5 mA in the block
budget.

The table and the paragraphs after it up to the edge load come from the mux before its trees and
output inverters were widened and the cross-coupled pair was added. The present cell, in the
sign-off run of ``.ci/run`` at 31cc8a8 (schematic, one run a corner and wire load, six runs), gave
no short or missing pulse and no step against the code, a largest step of 7.82 to 7.85 ps with
single wires and 9.19 and 9.37 ps with doubled wires at ss_0p665v_m40c and ss_0p665v_125c (1.36 and
1.52 ps more than single wires), a smallest step of 6.25 ps (ss_0p665v_125c, doubled wires), a worst
duty cycle of 51.57 % (ss_0p665v_m40c, doubled wires), a shortest period of 116.61 ps
(ss_0p665v_125c, doubled wires), a quarter error within 1.81 ps and a supply of 0.63 to 0.77 mA a
mux with single wires and 0.79 to 0.86 mA with doubled wires. Doubled wires were not run at
tt_0p70v_25c and ff_0p735v_m40c on the present cell.

The shortest period is the one that holds a down step, because while two lines overlap the or of
the two phases rises before the earlier phase alone (failure note "phase_mux: clock period during
a step"). It is 108.34 ps at ss_0p665v_125c with doubled wires, 16.66 ps short of 125 ps. The
logic's timing must therefore allow 17 ps of clock uncertainty on c2 and clk_word for a down step,
and the constraints of the routed logic carry exactly that (chapter Logic, section Routed logic).

Every run went through on the grid at its first try, at ff_0p735v_m40c too. The step figures agree
with runs at a 1 ps step limit at ss_0p665v_125c to within 0.02 ps. The 5 ps deck of the first
sign-off run, whose select edges were breakpoints that moved the time points within the period
from one code to the next, gave largest steps 0.04 ps lower to 1.27 ps higher than the grid, with
8.45 ps at the slow corners and 9.09 ps at ff_0p735v_m40c with doubled wires, and it stopped once
at ff_0p735v_m40c with single wires.

Loaded as the edge mux (``make phase-mux-edge``, the clock_buffer with nothing behind it), the 5 ps
deck at ss_0p665v_125c with doubled wires gave every figure within 0.01 ps of the same deck with
the data-mux load, because the buffer's input stage hides what hangs behind it. The edge load was
not run on the grid or at the other corners.

Both muxes were also run as the lane places them with mismatch on every device over seeds 1 to 20
(``make phase-mux-seeds CORNER=ss_0p665v_125c WSCALE=2.0``, commit b89352c, schematic), in the
characterisation's mux deck, which steps both muxes through every code. The worst data-to-edge
spacing error over the 16 codes and the seeds was 3.024 ps (seed 19) and the worst even/odd skew
4.227 ps (seed 11), against the 3 ps of the lane's rows, and four seeds went beyond 3 ps in one
figure (1, 11, 19 and 20). The lane meets both rows at the code it trains to with seed 1, and the
miss over every code is on the pending list (failure note "phase_mux: mismatch run of the lane's
cell beyond 3 ps"). The 20 seeds took 1625 s of analysis. A repeat at commit 5671582, on the
characterisation's own clock part, gave the same figures to within 0.001 ps in 1702 s. The other
corners were not run. The
phase mux bench README lists every seed.

Clock buffer, retiming, divider and demux
-----------------------------------------

The data clocks reach the retiming rank and the divider through ``clock_buffer``, two inverters a
rail (6 and 4 fins, then 24 and 16 fins), whose buffered outputs are clk_rp and clk_rn. Its input
is a fifth of a slicer's clock input. An identical buffer with nothing behind it loads the edge
clocks, so all four mux outputs carry one slicer, one buffer input and 6 fF of wire, and data and
edge clocks stay half a UI apart (failure note "phase_mux: output swing at the lane's real
data-clock load").

The retiming rank, the divider and the demuxes are built from one flip-flop style, a master and a
slave clocked inverter. The master is transparent while its clock is low and the slave while it is
high, so the pair captures on the rising edge. The slave output is held dynamically while the
clock is low, so the cells must be clocked continuously, as the 8, 4 and 2 GHz clocks are.

- ``retime_ff`` makes its clock complement with one local inverter. Its slave drives 4 fF of wire
  and the next input directly, so clk-to-q is one stacked stage, and q follows d.
- ``retime_latch`` is the slave of retime_ff alone with its own clock inverter. It inverts while
  clk is high and holds its output while clk is low.
- ``clkdiv4`` has two differential toggle stages of the same style, with cross-coupled keepers
  that force the rails apart from any power-up state. The first toggles on clkp rising and gives
  c4p and c4n, and the second toggles on c4p rising and gives c2p and c2n. Each rail leaves
  through two inverters, so each pair is edge-aligned.
- ``demux14`` takes c4 and c2 from clkdiv4 without a local inverter. Even bits are captured on c4p
  rising and odd bits on c4n rising, the older pair is kept on c2p rising, and all four bits are
  launched together on c2p falling through static output stages, q0 the oldest.

The rank brings the four decisions onto clk_rn. d0 and e1 pass one retime_ff on clk_rn. d1
already changes after clk_dn, but the divided clocks come one buffer delay later, so d1_b passes
retime_latch, transparent while clk_rn is high, which holds d1 back to the buffered edge (failure
note "Lane: d1 errors once the divider took the buffered clock"). e0 is decided a quarter period
after d0, too late for clk_rn, so e0_b passes a retime_ff on clk_rp and then a retime_latch on
clk_rn. A second flop in place of that latch had half a period for clock to q and setup, and lost
falling e0 bits at ss_0p665v_125c with doubled wires (failure note "Lane: edge bits of e0 lost at
the slow corner with doubled wires"). The four bits then change a launch time after clk_rn rises, and the demuxes
capture them on the next c4 edge.

Buffer delay and retimer margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer delays come from a static run of phase_mux16 at code 2 with the lane's data load (a
slicer on each output, the buffer, four retime_ff, the latch, clkdiv4 and their wires), trapezoidal
rule, 2 ns (16 periods), on the schematic. d0's retimer samples 62.5 ps plus the clk_rn delay after
clk_dp, and its setup margin is that time less the slicer's clock to q at 5 mV and the retime_ff
setup below. The edge retimers are sampled 93.75 ps plus the clk_rn delay after their own clocks,
and their hold margin takes a 20 ps decision, the fastest the plan allows for, and the retime_ff
hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - clkp to clk_rp (ps)
     - clkn to clk_rn (ps)
     - d0 retimer setup margin (ps)
     - e0, e1 retimer hold margin (ps)
   * - tt_0p70v_25c
     - 1
     - 17.5
     - 18.2
     - 38.2
     - 36.6
   * - tt_0p70v_25c
     - 2
     - 22.7
     - 23.6
     - 41.7
     - 30.7
   * - ss_0p665v_125c
     - 1
     - 25.1
     - 26.2
     - 31.1
     - 29.3
   * - ss_0p665v_125c
     - 2
     - 33.8
     - 34.6
     - 36.2
     - 20.4
   * - ss_0p665v_m40c
     - 1
     - 21.8
     - 22.5
     - 32.0
     - 32.2
   * - ss_0p665v_m40c
     - 2
     - 29.5
     - 30.2
     - 37.0
     - 24.0
   * - ff_0p735v_m40c
     - 1
     - 12.6
     - 13.2
     - 43.2
     - 41.3
   * - ff_0p735v_m40c
     - 2
     - 15.6
     - 16.2
     - 45.2
     - 37.8

These margins are estimates from block figures. The setup margins take the slicer's clock to q
of an earlier slicer run with single wires and 0.5 fF in place of the retime_ff on q (27.9, 37.7,
35.8 and 21.1 ps in the order of the table) at both wire loads. The present slicer run gives
longer figures with doubled wires, 46.5 ps at ss_0p665v_125c (chapter Slicer), which the setup
column does not include. Before the buffer the same retimer had 1.6 ps of setup margin at
ss_0p665v_125c with doubled wires.

retime_ff
~~~~~~~~~

The retime_ff bench clocks one retime_ff at 8 GHz with 10 ps clock edges and loads it with a
second retime_ff and 4 fF. Setup and hold are the shortest times before and after the edge for
which both captures come within 10 % of the nominal clk-to-q, found by bisection. The supply is
that of the cell under test at 8 GHz with the test pattern. Every figure comes from the schematic
without mismatch, from 21 runs of 1.25 ns (10 periods) with two captures each: one at the nominal
timing and 10 bisection steps each for setup and hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - clk-to-q rise (ps)
     - clk-to-q fall (ps)
     - Setup (ps)
     - Hold (ps)
     - Supply (µA)
     - CPU (s)
   * - tt_0p70v_25c
     - 1
     - 17.9
     - 13.8
     - 14.6
     - -3.6
     - 33
     - 35
   * - tt_0p70v_25c
     - 2
     - 25.2
     - 21.4
     - 16.5
     - -3.1
     - 46
     - 37
   * - ss_0p665v_125c
     - 1
     - 26.3
     - 20.2
     - 19.9
     - -4.2
     - 33
     - 34
   * - ss_0p665v_125c
     - 2
     - 39.3
     - 32.8
     - 23.2
     - -3.7
     - 44
     - 38
   * - ss_0p665v_m40c
     - 1
     - 22.8
     - 18.4
     - 17.2
     - -3.5
     - 32
     - 36
   * - ss_0p665v_m40c
     - 2
     - 33.6
     - 29.6
     - 19.9
     - -2.9
     - 45
     - 37
   * - ff_0p735v_m40c
     - 1
     - 12.7
     - 9.6
     - 11.4
     - -3.3
     - 34
     - 34
   * - ff_0p735v_m40c
     - 2
     - 16.8
     - 14.1
     - 12.4
     - -2.8
     - 45
     - 35

Divider and demux
~~~~~~~~~~~~~~~~~

The demux bench drives clkdiv4 from ideal 8 GHz clocks through 100 ohm with 10 ps edges and 8 fF of
wire, and four demux14 cells from a PRBS-7 stream through 100 ohm and 4 fF each. Every output
carries 20 fF, and c2p 20 fF more. At each rising edge of c2p after 1.2 ns the bench compares q0 to
q3 of the first demux with the bits that were on d at its own c4 edges, over a 16 ns run, so the
order within the group and the capture edge are both checked. Three more runs of 2.5 ns start the
divider with each rail pair swapped, and with both rails of the first stage low and both of the
second high. The c4 delay runs from clkp rising to c4p crossing, the skews are the n output less
the p output, and the output clk-to-q runs from c2n rising to the outputs that change. Currents are
averaged from 2 to 16 ns, and the demux14 figure is one cell. Every figure comes from the
schematic without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Bits, errors
     - Start states
     - c4 delay (ps)
     - c4, c2 skew (ps)
     - Output clk-to-q (ps)
     - clkdiv4, demux14 (µA)
     - CPU (s)
   * - tt_0p70v_25c
     - 1
     - 116, 0
     - 4 of 4
     - 40.9
     - -2.8, -7.8
     - 35 to 49
     - 181, 49
     - 790
   * - ss_0p665v_125c
     - 1
     - 120, 0
     - 4 of 4
     - 58.1
     - -4.8, -14.1
     - 56 to 75
     - 189, 54
     - 788
   * - ss_0p665v_m40c
     - 1
     - 120, 0
     - 4 of 4
     - 49.6
     - -3.0, -10.4
     - 48 to 69
     - 183, 52
     - 824
   * - ff_0p735v_m40c
     - 1
     - 116, 0
     - 4 of 4
     - 30.3
     - -1.8, -4.3
     - 23 to 32
     - 177, 46
     - 843

The launch bisection moves the launch time of the whole bit stream, keeps the bits expected at the
nominal 25 ps launch, and finds the latest and the earliest launch after clk_rn that still give no
error, by bisection to 6.25 ps in eight runs of 2.5 ns with about 12 compared bits each. The setup
margin is the latest passing launch less the latest lane launch (40 ps, or the slower retime_ff
edge if that is later), and the hold margin is the earliest lane launch (the faster retime_ff edge)
less the earliest passing launch. Both are lower bounds within the 6.25 ps step. The bench drives
the divider from ideal clocks, so the margins hold relative to clk_rn whatever the buffer delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - wscale
     - Passing launch (ps)
     - Lane launch (ps)
     - Setup margin (ps)
     - Hold margin (ps)
     - CPU (s)
   * - tt_0p70v_25c
     - 1
     - -37.5 to 81.2
     - 13.8 to 40.0
     - 41.2
     - 51.3
     - 351
   * - ss_0p665v_125c
     - 2
     - -12.5 to 100.0
     - 20.0 to 40.0
     - 60.0
     - 32.5
     - 368
   * - ss_0p665v_m40c
     - 2
     - -25.0 to 93.8
     - 20.0 to 40.0
     - 53.8
     - 45.0
     - 364
   * - ff_0p735v_m40c
     - 1
     - -43.8 to 75.0
     - 9.6 to 40.0
     - 35.0
     - 53.4
     - 370

The retimed bits reach the demuxes with at least 32.5 ps of hold and 35.0 ps of setup margin in
every case that was run. The hold side is the tighter one at the slow corners, because c4 arrives
later there.

The retime_ff and demux tables were made with decks that carried their own corner header. Through
``signoff sim`` the retime_ff deck at ss_0p665v_125c with doubled wires and the demux deck at
typical with single wires gave the same figures again, and the other corners were not rerun.

retime_latch has no bench of its own and is covered by the lane runs only. Before it was added,
the lane at ss_0p665v_125c with doubled wires gave 12 errors in 136 bits, all on d1, and with it
the same corner gave 0 errors in 128 bits.

The full demux deck was not run with doubled wires, and the launch bisection was run at the slow
corners with doubled wires and at typical and fast with single wires only. The demux bench checks
the bits of one of the four demux cells, and the other three serve as load. A down step of the
phase code, which shortens one clock period by up to 16.65 ps, was not simulated with the
retimers, the divider or the demuxes.

.. include:: logic.rst

.. include:: crossed_corners.rst

Doubled wire loads
------------------

The wire loads of the schematic are estimates, so every margin is also taken with every wire load
doubled (``wscale`` = 2). The first table gives each margin of the present design at both wire
loads at every corner, with its move (doubled less single) and the run that made it. The lane,
return-loss, slicer-offset and phase-mux figures come from the sign-off run of ``.ci/run`` in a
clean clone of commit 31cc8a8, one run a bench, corner and wire load on the schematic with
mismatch seed 1 where the bench takes one. That run holds the phase mux with doubled wires at the
slow corners only, and no run of it with doubled wires was made at tt_0p70v_25c or ff_0p735v_m40c
on the present design.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 11 31

   * - Margin
     - Corner
     - Single wires
     - Doubled wires
     - Move
     - Run
   * - CTLE eye height
     - tt_0p70v_25c
     - 260.3 mV
     - 256.2 mV
     - -4.1 mV
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye height
     - ss_0p665v_125c
     - 197.4 mV
     - 188.8 mV
     - -8.6 mV
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye height
     - ss_0p665v_m40c
     - 275.2 mV
     - 264.0 mV
     - -11.2 mV
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye height
     - ff_0p735v_m40c
     - 244.5 mV
     - 243.9 mV
     - -0.6 mV
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye width
     - tt_0p70v_25c
     - 0.886 UI
     - 0.877 UI
     - -0.009 UI
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye width
     - ss_0p665v_125c
     - 0.845 UI
     - 0.841 UI
     - -0.004 UI
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye width
     - ss_0p665v_m40c
     - 0.813 UI
     - 0.811 UI
     - -0.002 UI
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - CTLE eye width
     - ff_0p735v_m40c
     - 0.868 UI
     - 0.870 UI
     - +0.002 UI
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, transistors
     - tt_0p70v_25c
     - 25.1 ps
     - 24.3 ps
     - -0.8 ps
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, transistors
     - ss_0p665v_125c
     - 24.5 ps
     - 23.6 ps
     - -0.9 ps
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, transistors
     - ss_0p665v_m40c
     - 18.1 ps
     - 17.5 ps
     - -0.6 ps
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, transistors
     - ff_0p735v_m40c
     - 24.5 ps
     - 26.6 ps
     - +2.1 ps
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, model
     - tt_0p70v_25c
     - 25.0 ps
     - 22.7 ps
     - -2.3 ps
     - ``lane`` (``link agree``), model, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, model
     - ss_0p665v_125c
     - 21.1 ps
     - 20.2 ps
     - -0.9 ps
     - ``lane`` (``link agree``), model, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, model
     - ss_0p665v_m40c
     - 19.8 ps
     - 18.7 ps
     - -1.1 ps
     - ``lane`` (``link agree``), model, seed 1, 128 bits, sign-off run 31cc8a8
   * - Sampling margin, model
     - ff_0p735v_m40c
     - 25.6 ps
     - 25.3 ps
     - -0.3 ps
     - ``lane`` (``link agree``), model, seed 1, 128 bits, sign-off run 31cc8a8
   * - Return loss to 8 GHz
     - tt_0p70v_25c
     - -13.94 dB
     - -13.64 dB
     - +0.30 dB
     - ``return_loss``, schematic, AC analysis, 159 points, sign-off run 31cc8a8
   * - Return loss to 8 GHz
     - ss_0p665v_125c
     - -11.34 dB
     - -11.08 dB
     - +0.26 dB
     - ``return_loss``, schematic, AC analysis, 159 points, sign-off run 31cc8a8
   * - Return loss to 8 GHz
     - ss_0p665v_m40c
     - -11.31 dB
     - -11.05 dB
     - +0.26 dB
     - ``return_loss``, schematic, AC analysis, 159 points, sign-off run 31cc8a8
   * - Return loss to 8 GHz
     - ff_0p735v_m40c
     - -14.77 dB
     - -14.58 dB
     - +0.19 dB
     - ``return_loss``, schematic, AC analysis, 159 points, sign-off run 31cc8a8
   * - Largest phase step
     - tt_0p70v_25c
     - 7.84 ps
     - not run
     - not taken
     - ``phase_mux``, schematic, 3.906 ps grid, 32 steps, single wires in sign-off run 31cc8a8, doubled wires not run
   * - Largest phase step
     - ss_0p665v_125c
     - 7.85 ps
     - 9.37 ps
     - +1.52 ps
     - ``phase_mux``, schematic, 3.906 ps grid, 32 steps, sign-off run 31cc8a8
   * - Largest phase step
     - ss_0p665v_m40c
     - 7.83 ps
     - 9.19 ps
     - +1.36 ps
     - ``phase_mux``, schematic, 3.906 ps grid, 32 steps, sign-off run 31cc8a8
   * - Largest phase step
     - ff_0p735v_m40c
     - 7.82 ps
     - not run
     - not taken
     - ``phase_mux``, schematic, 3.906 ps grid, 32 steps, single wires in sign-off run 31cc8a8, doubled wires not run
   * - Slicer residual offset, worst of 20 seeds
     - tt_0p70v_25c
     - 3.45 mV
     - 3.32 mV
     - -0.13 mV
     - ``slicer_offset``, schematic, seeds 1 to 20, sign-off run 31cc8a8
   * - Slicer residual offset, worst of 20 seeds
     - ss_0p665v_125c
     - 4.98 mV
     - 8.19 mV
     - +3.21 mV
     - ``slicer_offset``, schematic, seeds 1 to 20, sign-off run 31cc8a8
   * - Slicer residual offset, worst of 20 seeds
     - ss_0p665v_m40c
     - 4.36 mV
     - 8.77 mV
     - +4.41 mV
     - ``slicer_offset``, schematic, seeds 1 to 20, sign-off run 31cc8a8
   * - Slicer residual offset, worst of 20 seeds
     - ff_0p735v_m40c
     - 7.52 mV
     - 3.26 mV
     - -4.26 mV
     - ``slicer_offset``, schematic, seeds 1 to 20, sign-off run 31cc8a8
   * - Receiver energy
     - tt_0p70v_25c
     - 0.295 pJ/bit
     - 0.327 pJ/bit
     - +0.032 pJ/bit
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Receiver energy
     - ss_0p665v_125c
     - 0.237 pJ/bit
     - 0.270 pJ/bit
     - +0.033 pJ/bit
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Receiver energy
     - ss_0p665v_m40c
     - 0.221 pJ/bit
     - 0.253 pJ/bit
     - +0.032 pJ/bit
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8
   * - Receiver energy
     - ff_0p735v_m40c
     - 0.389 pJ/bit
     - 0.418 pJ/bit
     - +0.029 pJ/bit
     - ``lane``, schematic, seed 1, 128 bits, sign-off run 31cc8a8

Doubled wires lower the CTLE eye by 0.6 to 11.2 mV, the most at ss_0p665v_m40c (275.2 to
264.0 mV), and move its width by 0.009 UI at most, far from the specification's 60 mVppd and
0.35 UI. The lowest eye is 188.8 mV at ss_0p665v_125c with doubled wires. The receiver energy
rises by 0.029 to 0.033 pJ/bit, to 0.327 pJ/bit at typical against 0.8 pJ/bit. The sampling margin
moves by -0.9 to +2.1 ps on transistors and by -2.3 to -0.3 ps on the model. Part of that move is
the training, which settles on another data code with doubled wires at three corners (12 to 4 at
typical, 3 to 2 at both slow corners) and stays on data code 13 at ff_0p735v_m40c.

Doubled wires raise the return loss by 0.19 to 0.30 dB, and it stays within the specification's
-10 dB with -11.05 dB at worst (ss_0p665v_m40c). The largest phase step grows by 1.52 ps at
ss_0p665v_125c and by 1.36 ps at ss_0p665v_m40c, to 9.37 and 9.19 ps against 11 ps. Its smallest
step falls to 6.25 and 6.43 ps there, against 7.61 and 7.70 ps with single wires. The phase mux
before its rebuild (trees a third as wide and no cross-coupled pair) gave 7.85 ps at
tt_0p70v_25c and 7.82 ps at ff_0p735v_m40c with doubled wires in runs of the bench alone, and
8.40 and 8.01 ps at the slow corners in the sign-off run at commit 3f5ac09. Those runs do not hold
the present mux.

The slicer's worst residual moves by -4.26 to +4.41 mV with doubled wires, in both directions,
because the worst slicer belongs to another seed in every one of the four pairs of runs (seeds 17
and 4 at typical, 2 and 4 at ss_0p665v_125c, 6 and 2 at ss_0p665v_m40c, 17 and 2 at
ff_0p735v_m40c). Each residual carries the disagreement between the search and the ramp described
in the chapter Slicer. Every run meets the 10 mV, with 8.77 mV at worst (ss_0p665v_m40c, doubled
wires).

The sign-off run holds the model bench with single wires only. The model's figures with doubled
wires come from ``make model-wire2x`` into ``build/sim/model-wire2x-<corner>/``, which was run on
the older design of commit 3f5ac09 (the earlier slicer and its trim, the phase mux before its
rebuild) and was not repeated on the present one. There the model ran on a characterisation made
at that corner with doubled wires and the lane's mismatch seed, with 1 ps rms jitter at each slicer
from the fixed jitter seed 1 and no other noise. The table below therefore compares both wire loads
on that older design, with the single wires from the sign-off run at commit 3f5ac09.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 11 31

   * - Margin
     - Corner
     - Single wires
     - Doubled wires
     - Move
     - Run
   * - Jitter tolerance at 20 MHz
     - tt_0p70v_25c
     - 0.68 UIpp
     - 0.55 UIpp
     - -0.13 UIpp
     - ``model``, model, seed 1, 10\ :sup:`6` bits a point, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-tt_0p70v_25c``
   * - Jitter tolerance at 20 MHz
     - ss_0p665v_125c
     - 0.47 UIpp
     - 0.53 UIpp
     - +0.06 UIpp
     - ``model``, model, seed 1, 10\ :sup:`6` bits a point, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_125c``
   * - Jitter tolerance at 20 MHz
     - ss_0p665v_m40c
     - 0.45 UIpp
     - 0.47 UIpp
     - +0.02 UIpp
     - ``model``, model, seed 1, 10\ :sup:`6` bits a point, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_m40c``
   * - Jitter tolerance at 20 MHz
     - ff_0p735v_m40c
     - 0.66 UIpp
     - 0.65 UIpp
     - -0.01 UIpp
     - ``model``, model, seed 1, 10\ :sup:`6` bits a point, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ff_0p735v_m40c``
   * - Lock time, reset to ready
     - tt_0p70v_25c
     - 850 ns
     - 850 ns
     - 0 ns
     - ``model``, model, seed 1, one training, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-tt_0p70v_25c``
   * - Lock time, reset to ready
     - ss_0p665v_125c
     - 850 ns
     - 850 ns
     - 0 ns
     - ``model``, model, seed 1, one training, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_125c``
   * - Lock time, reset to ready
     - ss_0p665v_m40c
     - 850 ns
     - 850 ns
     - 0 ns
     - ``model``, model, seed 1, one training, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_m40c``
   * - Lock time, reset to ready
     - ff_0p735v_m40c
     - 870 ns
     - 850 ns
     - -20 ns
     - ``model``, model, seed 1, one training, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ff_0p735v_m40c``
   * - Slowest lock from any phase
     - tt_0p70v_25c
     - 2591 UI
     - 3424 UI
     - +833 UI
     - ``model``, model, seed 1, 48 starts, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-tt_0p70v_25c``
   * - Slowest lock from any phase
     - ss_0p665v_125c
     - 3775 UI
     - 2848 UI
     - -927 UI
     - ``model``, model, seed 1, 48 starts, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_125c``
   * - Slowest lock from any phase
     - ss_0p665v_m40c
     - 3776 UI
     - 6975 UI
     - +3199 UI
     - ``model``, model, seed 1, 48 starts, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ss_0p665v_m40c``
   * - Slowest lock from any phase
     - ff_0p735v_m40c
     - 2560 UI
     - 2625 UI
     - +65 UI
     - ``model``, model, seed 1, 48 starts, older design, single wires in sign-off run 3f5ac09 and doubled in ``model-wire2x-ff_0p735v_m40c``

On the older design the model with doubled wires locked from all 48 starts at every corner,
reached ready 850 ns after reset, tracked 10\ :sup:`6` bits at each of +300 and -300 ppm without a
slip or an error, and tolerated 0.47 to 0.65 UIpp of jitter at 20 MHz against the stretch row's
0.3 UIpp, -0.13 to +0.06 UIpp from single wires. Its slowest lock was 6975 UI at ss_0p665v_m40c,
within the 10\ :sup:`4` UI a start is allowed and 3199 UI above the same corner with single wires.
At the other corners the slowest lock moved by -927 to +833 UI. With single wires ff_0p735v_m40c
reached ready at 870 ns, 20 ns later than with doubled wires.

The present design's model with single wires, in the sign-off run at commit 31cc8a8, locked from
all 48 starts at every corner with 2241 to 2687 UI for the slowest, reached ready 1106 to 1132 ns
after reset, tracked 10\ :sup:`6` bits at each of +300 and -300 ppm without a slip, and tolerated
0.47 to 0.64 UIpp at 20 MHz (0.61 UIpp at typical). Its figures with doubled wires are not known.

Rows not met
------------

Every part of the specification is built. The rows below are not met and stand on the pending list
of the sign-off configuration (``signoff/pending``), which ``make check`` prints with the block
budgets of the plan that are not met either and the rows of the later work (the multiphase clock
loop, the package channel and spread-spectrum tracking), whose parts are not built yet.

- The slicer's flip after 16 periods of +50 and of -50 mV, 3.86 mV at ff_0p735v_m40c and 1.20 to
  3.05 mV at the other corners with single wires, and 1.89 mV at typical with doubled wires,
  against 1 mV (chapter Slicer, sign-off run at 505cbbb). The attempts are recorded in the failure
  note on the flip that follows its recent inputs.