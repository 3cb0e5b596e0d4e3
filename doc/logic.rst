Logic
-----

``rx_core`` is the synthesisable SystemVerilog behind the four demuxes. It takes 16 bits from the
slicers on every rising edge of c2 (2 GHz), forms the 32-bit recovered word at 500 MHz, closes the
data loop by choosing the data and edge clock phases, trims the CTLE's common offset and the four
slicers, runs the training sequence and holds the register block. The modules are ``deser4``, ``phase_detector``,
``loop_filter``, ``offset_cal``, ``prbs_gen``, ``prbs_check``, ``regs`` and ``train_seq``, with the
helpers ``clock_reset``, ``lock_monitor`` and ``ones_count``, one module a file under ``rtl/``.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 6 8 64

   * - Port
     - Dir
     - Width
     - Function
   * - clk_2g
     - in
     - 1
     - c2 from clkdiv4, 2 GHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released synchronously inside
   * - din
     - in
     - 16
     - {e1[3:0], e0[3:0], d1[3:0], d0[3:0]}, registered on the rising edge of c2
   * - clk_word
     - out
     - 1
     - c2 divided by 4, 500 MHz
   * - rx_data
     - out
     - 32
     - recovered word, bit 0 oldest
   * - rx_valid
     - out
     - 1
     - asserted in the ready state
   * - psel, penable, pwrite
     - in
     - 1 each
     - register bus on clk_word, one wait-free transfer
   * - paddr
     - in
     - 6
     - word address
   * - pwdata
     - in
     - 32
     - write data
   * - prdata
     - out
     - 32
     - read data, decoded from paddr and valid through the access phase
   * - pready
     - out
     - 1
     - always asserted
   * - boost
     - out
     - 3
     - CTLE boost code, reset 6
   * - cos
     - out
     - 7
     - common CTLE offset code, offset binary, reset 64
   * - trim_d0, trim_d1, trim_e0, trim_e1
     - out
     - 7 each
     - slicer trim levels, offset binary, reset 64
   * - sel_data, sel_edge
     - out
     - 4 each
     - phase codes in Gray code, sel_edge = sel_data + 4 modulo 16

The data bits of one c2 cycle in time order are d0[0], d1[0], d0[1], ..., d1[3]. Edge bit e0[p]
lies between d0[p-1] and d1[p-1] and e1[p] between d1[p-1] and d0[p], where p-1 of period 0 is
period 3 of the previous cycle. Both trims sit near zero at 64. A higher slicer level makes a
decision of 1 more likely at its own slicer, and a higher common code raises the CTLE's output and
so does the same at all four.

Clocks and reset
~~~~~~~~~~~~~~~~

clk_word is bit 1 of a two-bit counter on c2, so it is a flop output and rises on the c2 edge
that takes the counter from 1 to 2. Every register of the c2 domain whose value the word domain
reads is loaded on the following c2 edge, never on the edge where clk_word rises, and is read by a
word-domain flop with no logic between. Word-domain values that c2 logic uses are first registered
on c2. Simulation and hardware therefore see the same values on both sides of the divided clock.

rst_n clears every flop at once. Each domain leaves reset through its own two-flop synchroniser,
c2 first and clk_word two word cycles later. The divider is held while reset is asserted. No flop
has an initial value.

Data path
~~~~~~~~~

``deser4`` registers din, orders each group in time and shifts four groups into a 32-bit data
word and a 32-bit edge word, which cross into the word domain once a word. rx_data is the data
word, bit 0 oldest. Word boundaries fall where the divider puts them after reset, so no framing is
implied.

Phase loop
~~~~~~~~~~

For each of the eight edges of a group, from e0[0] to e1[3], the edge sample and the two data bits
beside it give one vote when the data bits differ. An edge equal to the earlier bit votes early,
which moves the code up (a later clock), and one equal to the later bit votes late. The votes of
the group are summed (early minus late, -8 to 8). A sum whose magnitude does not exceed the dead
band gives no update. Otherwise the group moves the phase by the proportional step kp in the
direction of its sign.

The phase is held as the 4-bit code in force and a 6-bit fraction of a code on c2. The integral
path runs on the word. The decisions of the word's four groups are summed, and the frequency word
changes by ki for each net decision. It saturates at 2047 units of 2^-14 code per c2 cycle
(1953 ppm, one unit is 0.954 ppm). Once a word the frequency of the last word is added to the
phase in units of 1/64 code, with the rest carried on the word and rounded.

Every change of the code passes the slew stage, which moves it one step at most per c2 cycle, the
shorter way round for a manual code (eight steps go up). In the loop the code moves only on a carry
or borrow of the fraction. The registered outputs are sel_data = gray(code) and
sel_edge = gray(code + 4). While the loop is open (reset, calibration, error, or manual_phase set)
the fraction rests at half a code, so acquisition starts from the code in force without a jump.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - c2 edge
     - Registered at that edge
   * - 1
     - the group on din
   * - 2
     - early and late votes, sums of each pair of edges
   * - 3
     - vote sum of the group
   * - 4
     - decision against the dead band and the step it takes
   * - 5
     - fraction, carry and borrow
   * - 6
     - code, sel_data and sel_edge

A group therefore moves sel_data five c2 cycles (2.5 ns) after the edge that registers it, which
the unit bench ``loop_latency_within_eight_c2_cycles`` measures on the Verilated ``rx_core`` with
four groups of eight early votes (``loop_latency_c2 = 5``). The group is on din for half a cycle
before that edge, and the phase mux adds about three 8 GHz periods of its own.

Tracking gain
^^^^^^^^^^^^^

One update is one group of 16 bits (8 UI, 0.5 ns). kp is the phase step of one decision and ki the
change of the phase slope for each net decision of a word.

.. list-table::
   :header-rows: 1

   * - Setting
     - kp, code per update
     - kp, UI per update
     - ki, frequency units per decision
     - ki, UI per update per decision
   * - 0
     - 1/64
     - 0.00195
     - 1 (0.95 ppm)
     - 7.6e-6
   * - 1 (reset)
     - 1/32
     - 0.00391
     - 2 (1.9 ppm)
     - 1.5e-5
   * - 2
     - 1/16
     - 0.00781
     - 4 (3.8 ppm)
     - 3.1e-5
   * - 3
     - 1/8
     - 0.0156
     - 8 (7.6 ppm)
     - 6.1e-5

The dead band (0 to 15, reset 0) is compared with the magnitude of the group sum. A dead band of
8 or more stops the loop.

The table below comes from ``make rtl-gain-sweep``, which runs the Verilated ``rx_core`` against
ideal samplers, not the link model. The far end runs at +300 ppm or -300 ppm (alternately over the
16 start codes), every sample carries 1 ps rms of random jitter, and each crossing moves 8 ps later
after a run of two or more bits and 8 ps earlier otherwise. Lock is the PRBS checker's lock after
the loop is released at each start code. Errors and the worst distance of a data sample from the
bit centre are taken over 4000 words (128000 bits) after ready, at each of the 16 starts. The last
column adds 0.3 UIpp of sinusoidal jitter at 20 MHz. These are estimates on an ideal eye and say
nothing about the margin of the real lane, which the model judges.

.. list-table::
   :header-rows: 1

   * - kp
     - ki
     - Lock, worst, words
     - Errors
     - Worst sample from centre, UI
     - Errors with 0.3 UIpp at 20 MHz
   * - 0
     - 0
     - 66
     - 0
     - 0.162
     - 0
   * - 0
     - 1
     - 78
     - 0
     - 0.180
     - 0
   * - 0
     - 2
     - 194
     - 0
     - 0.174
     - 0
   * - 0
     - 3
     - 60
     - 0
     - 0.298
     - 168
   * - 1
     - 0
     - 32
     - 0
     - 0.175
     - 0
   * - 1
     - 1
     - 32
     - 0
     - 0.162
     - 0
   * - 1
     - 2
     - 28
     - 0
     - 0.164
     - 0
   * - 1
     - 3
     - 28
     - 0
     - 0.173
     - 0
   * - 2
     - 0 to 3
     - 26
     - 0
     - 0.180 to 0.181
     - 0
   * - 3
     - 0 to 3
     - 26
     - 0
     - 0.253 to 0.264
     - 7 to 12

The reset setting is kp 1, ki 1, dead band 0. kp 0 with ki 3 is close to the stability limit of the
second-order loop and should not be used. kp 3 dithers over about three codes.

Offset calibration
~~~~~~~~~~~~~~~~~~

With the far end idle, the offset is cancelled in two stages by successive approximation: first
the common code ``cos``, then the four slicer levels in parallel with the common code held. Each
trial applies its codes, lets six words pass and counts the ones of the next 16 words (256
decisions a slicer).

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Stage
     - Step
     - Action
   * - common
     - 1 to 7
     - slicer levels at 64, one bit of cos each from bit 6 down; the bit is kept when fewer than 512
       of the 1024 decisions of the four slicers are ones
   * - slicer
     - 8 to 14
     - cos held, one level bit each from bit 6 down; the bit is kept when fewer than 128 of 256 are
       ones
   * -
     - 15, 16
     - count at the search result r and at r + 1; the final level is the one of the two whose count
       is nearer 128
   * -
     - 17
     - count at the final level + 4, which must give at least 240 ones
   * -
     - 18
     - count at the final level - 4, which must give at most 16 ones

With quiet slicers the sum of the four counts reaches half once two slicers have flipped, so the
common code lands between the second and third slicer's flip. It cancels the CTLE's own offset and
the median of the slicers' offsets, and each slicer's level takes the rest. An attempt takes 397
words (794 ns).

The six words are the latency from the state change that sets a trial's codes to the first word
sampled wholly on them. The test register in ``offset_cal`` and the output register of
``rx_core`` take a word each, and the outputs may take one more to settle, since they are only
constrained to settle within a word. Four more words pass before such decisions are read: two c2
cycles through the retiming rank and the demuxes, then the group register, the shift register
and the handoff of ``deser4`` and its word register. The edge samples of a word are one data period
older than its data samples. The trims themselves settle within a clock period and hold no
state, so nothing else is waited for. The unit bench ``calibration_counts_only_words_sampled_on_the_trial_codes``
delays every code at its stand-in slicers. Codes up to 10 c2 cycles late pass, because the check
below the final level tolerates 16 ones, and codes 11 cycles late are reported, which pins the
latency to the cycle.

A slicer whose final level is 0 or 127 reports offset out of range, which happens when the common
code leaves it beyond its own reach. The common code may end at 0 or 127 without a report as long
as every slicer stays in range. Otherwise the counts at r and r + 1 must straddle 128 and steps 17
and 18 must pass, or the slicer reports line not idle. On a live PRBS line the count stays near
half inside the eye, so the search ends at an inner rail and the one-sided counts fail. An attempt
in which no slicer reports passes, and its levels and common code become the trims in force. Any
report starts a new attempt until TIMEOUT_CAL.

A line that alternates every bit shows every slicer a constant level, which an offset explains as
well. Calibration cannot tell it from an idle line and trims it as an offset. The unit bench keeps this case as a listed miss.

PRBS checker
~~~~~~~~~~~~

``prbs_check`` compares rx_data with PRBS-7 (x^7 + x^6 + 1) or, with CTRL.prbs15, PRBS-15
(x^15 + x^14 + 1), 32 bits a word, from ``prbs_gen``. While hunting it seeds itself from the last
15 received bits of every word and counts words that its prediction matches. An all-zero seed
never counts. After 16 matching words in a row it reports locked and runs on its own generator, so a
flipped bit counts one error. Four words in a row with more than 8 errors each drop the lock. Bit
errors while locked are counted in PRBS_ERRORS, which saturates and clears on any write.

Training
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 6 36 30 14

   * - State
     - Code
     - Action
     - Ends
     - Time-out
   * - reset
     - 0
     - trims and common code at 64, boost 6, loop open
     - a training start: by itself on the first word after reset while CTRL.auto_train is set, or
       CTRL.train
     - none
   * - offset calibration
     - 1
     - boost taken from BOOST, far end idle, attempts repeated
     - an attempt passes, then acquisition
     - TIMEOUT_CAL, then error
   * - acquisition
     - 2
     - loop closed from the code in force, frequency word cleared, PRBS checker resynchronised
     - PRBS checker locked, then PRBS check
     - TIMEOUT_ACQ, then acquisition again
   * - PRBS check
     - 3
     - error-free words counted
     - 128 error-free words in a row, then ready
     - TIMEOUT_PRBS, then acquisition
   * - ready
     - 4
     - rx_valid asserted, PRBS errors ignored, loss of lock watched
     - loss of lock or CTRL.retrain, then acquisition
     - none
   * - error
     - 7
     - trims and common code of the last passed calibration (64 if none), code as left, loop open
     - CTRL.train, or CTRL.retrain to acquisition
     - none

A training start from reset loads the boost code and calibrates, or goes straight to acquisition
when CTRL.manual_trim is set. Every later restart (a time-out in acquisition or PRBS check, a loss
of lock, CTRL.retrain) starts at acquisition and keeps the trims. A time-out sets STATUS.error,
names its stage in STATUS[6:4] and counts in TIMEOUTS. A calibration attempt that fails leaves its
reasons in STATUS[8] and STATUS[9]. Error, stage and reasons stay until CTRL.train; CTRL.retrain
clears error and stage. CTRL.retrain is ignored in the reset and calibration states. Time-outs are
in words, counted from the entry to the state.

Loss of lock
^^^^^^^^^^^^

In the ready state, with CTRL.lol_enable set and CTRL.manual_phase clear, the early votes E and
the late votes L are summed over each window of LOCK.window words. The lock is lost when
E + L < LOCK.min_votes, which catches a line without transitions, or when
16 abs(E - L) > LOCK.one_sided (E + L), which catches a loop pushed to one side that cannot follow.
The rule reads the votes only, so payload of any content with transitions keeps the lock. A loss
starts acquisition with the trims kept and counts in LOCK_LOSSES. A loop that slips fast, with a
frequency error many times its proportional step, votes both ways in turn and is not caught by this
rule.

Registers
~~~~~~~~~

Every register is 32 bits at a word address on paddr. Bits not listed read 0 and ignore writes,
and so do unmapped addresses.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 12 44

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Field
   * - 0x00
     - CTRL
     - rw
     - [0]
     - 0
     - train: 1 starts a training from reset; self-clearing, reads 0
   * -
     -
     - rw
     - [1]
     - 0
     - retrain: 1 restarts at acquisition with the trims kept; self-clearing, reads 0
   * -
     -
     - rw
     - [2]
     - 1
     - auto_train: a training starts by itself when reset is released
   * -
     -
     - rw
     - [3]
     - 0
     - manual_phase: the code follows PHASE_MANUAL through the slew stage, loop frozen
   * -
     -
     - rw
     - [4]
     - 0
     - manual_trim: trims from TRIM_MANUAL and the common code from COS_MANUAL, calibration skipped
       at a training start
   * -
     -
     - rw
     - [5]
     - 0
     - prbs15: PRBS-15 in place of PRBS-7
   * -
     -
     - rw
     - [6]
     - 1
     - lol_enable: loss-of-lock detection while ready
   * - 0x01
     - BOOST
     - rw
     - [2:0]
     - 6
     - requested boost code, taken at a training start from reset
   * - 0x02
     - LOOP
     - rw
     - [1:0]
     - 1
     - kp setting
   * -
     -
     - rw
     - [5:4]
     - 1
     - ki setting
   * -
     -
     - rw
     - [11:8]
     - 0
     - dead band on the vote sum of one group
   * - 0x03
     - TIMEOUT_CAL
     - rw
     - [23:0]
     - 2048
     - offset calibration time-out, words
   * - 0x04
     - TIMEOUT_ACQ
     - rw
     - [23:0]
     - 2048
     - acquisition time-out, words
   * - 0x05
     - TIMEOUT_PRBS
     - rw
     - [23:0]
     - 1024
     - PRBS check time-out, words
   * - 0x06
     - PHASE_MANUAL
     - rw
     - [3:0]
     - 0
     - manual data code, binary
   * - 0x07
     - TRIM_MANUAL
     - rw
     - [6:0], [14:8], [22:16], [30:24]
     - 64 each
     - d0, d1, e0, e1 trim levels
   * - 0x08
     - LOCK
     - rw
     - [11:0]
     - 64
     - window, words
   * -
     -
     - rw
     - [19:16]
     - 12
     - one_sided, sixteenths of the votes
   * -
     -
     - rw
     - [31:24]
     - 32
     - min_votes in a window
   * - 0x09
     - COS_MANUAL
     - rw
     - [6:0]
     - 64
     - common CTLE offset code
   * - 0x10
     - STATUS
     - ro
     - [2:0]
     - 0
     - state: 0 reset, 1 offset calibration, 2 acquisition, 3 PRBS check, 4 ready, 7 error
   * -
     -
     - ro
     - [3]
     - 0
     - rx_valid
   * -
     -
     - ro
     - [6:4]
     - 0
     - stage that timed out, as state
   * -
     -
     - ro
     - [7]
     - 0
     - error, sticky until a commanded training start
   * -
     -
     - ro
     - [8]
     - 0
     - line not idle, from the last failed calibration attempt
   * -
     -
     - ro
     - [9]
     - 0
     - offset out of range, from the last failed calibration attempt
   * -
     -
     - ro
     - [10]
     - 0
     - PRBS checker locked
   * - 0x11
     - PHASE
     - ro
     - [3:0]
     - 0
     - sel_data, binary
   * -
     -
     - ro
     - [7:4]
     - 4
     - sel_edge, binary
   * -
     -
     - ro
     - [11:8]
     - 0
     - top four bits of the phase fraction, 1/16 code
   * -
     -
     - ro
     - [31:16]
     - 0
     - frequency word, signed, 2^-14 code per c2 cycle
   * - 0x12
     - TRIMS
     - ro
     - as TRIM_MANUAL
     - 64 each
     - trim levels in force
   * - 0x13
     - PRBS_ERRORS
     - ro, a write clears
     - [31:0]
     - 0
     - bit errors counted while the checker is locked, saturating
   * - 0x14
     - EARLY_VOTES
     - ro
     - [31:0]
     - 0
     - early votes since reset, wrapping
   * - 0x15
     - LATE_VOTES
     - ro
     - [31:0]
     - 0
     - late votes since reset, wrapping
   * - 0x16
     - LOCK_LOSSES
     - ro
     - [31:0]
     - 0
     - losses of lock since reset
   * - 0x17
     - TIMEOUTS
     - ro
     - [31:0]
     - 0
     - stage time-outs since reset
   * - 0x18
     - COS
     - ro
     - [6:0]
     - 64
     - common code in force

PHASE and the vote counters follow the c2 logic one or two words late. The far end idles while
STATUS.state is 1 and sends PRBS from then on.

Routed logic
~~~~~~~~~~~~

.. image:: plots/flow_layout.png
   :width: 70 %

``rx_core`` goes through the stock OpenROAD flow on the ASAP7 LVT cells (``flow/``, the sign-off
bench ``flow``), from Yosys synthesis on the slow library to detailed routing, with repair at the
slow and fast corners. The routed design is then timed with its extracted parasitics, one Liberty
corner a session, with propagated clocks and a derate of 0.95 early and 1.05 late. The
constraints are in ps and fF.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - clk_2g (c2)
     - 500 ps, 17 ps of setup uncertainty
   * - clk_word
     - c2 divided by 4 (2 ns), generated on the divider's clock root gate, 17 ps of setup uncertainty
   * - din
     - 150 to 350 ps after c2
   * - sel_data, sel_edge
     - settled within 125 ps (one data period) after c2
   * - psel, penable, pwrite, paddr, pwdata
     - 0 to 600 ps after clk_word
   * - prdata, pready, rx_data, rx_valid
     - required 600 ps before the next clk_word edge
   * - boost, cos, trims
     - settled within one word
   * - rst_n
     - asynchronous, into its two reset synchronisers only

The uncertainty covers a down step of the phase mux, which shortens one data-clock period and so
one c2 cycle by up to 16.66 ps (chapter Phase-select mux). The handoff registers of the word domain
load on the c2 edge after clk_word rises, so a c2 launch never meets a clk_word capture on the same
edge and the hold check between the two clocks is moved by one c2 cycle. That exception rests on
the structure of the RTL (``clock_reset`` and the handoff registers). No check proves that every
path from c2 to clk_word starts at a register that loads on that edge. The registers behind
sel_data and sel_edge take c2 from the root of its tree, ahead of the leaves, so that the code
settles within the data period at the slow corner (failure note "flow: phase codes late at the slow
corner"). The bus budgets of 600 ps are the project's own choice. The timing and the cell counts
below come from one run of the ``flow`` bench (``signoff sim signoff/edesel.toml flow -j 1 --out
build/sim/flow-steps21``, commit 4f195b4), with one thread in the flow and two in pin access and
detailed routing. The layout plot
above is drawn from the GDS of the same run (``make flow-plot``).

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack
     - Hold slack
     - sel_data after c2 at the clk_2g port
   * - slow (SS)
     - 3.73 ps
     - 14.68 ps
     - 232.68 ps
   * - fast (FF)
     - 66.63 ps
     - 6.34 ps
     - 123.84 ps

The detailed router left no violation. The layout holds 8951 cells other than fill, of 1116 µm²
(1243 flip-flops), on a core of 2476.2 µm². sel_data's delay includes the c2 tree up to its root,
which the lane's c2 wire has ahead of it as well. The flow is a logic
figure from the extracted routed layout of the logic alone. No analog block is drawn.

The run took 1099 s of processor time, 754 s of it in detailed routing, against the 720 s that
the flow is given (edesel receiver architecture, section Benches and rows), so the budget is
missed (failure note "flow: over its CPU budget"). The detailed router routes every net once in
clips of 14 global routing cells and then reroutes only the nets of the clips with violations in
clips of 21 and 14 cells, under jemalloc. With the stock schedule, which routes every net twice in clips of 7 cells, the
same settings took 2915 s (commit 56c5c30) and 3005 s (commit 7e5c553), and the sign-off run at
505cbbb took 4614 s with the stock settings and eight threads.

Checks
~~~~~~

``make test`` runs three checks of the logic. ``rtl-lint`` runs ``verilator --lint-only -Wall``
with each module as top, with no waiver. ``rtl-synth`` runs Yosys ``read_slang`` and
``synth -top rx_core`` with ``check -assert`` and a check that no latch is left, and fails on any
printed line. ``rtl-unit`` runs the Verilator unit benches under ``tb/unit/``: the PRBS checker on
its own (one flipped bit counts one error for PRBS-7 and PRBS-15, no lock on a dead or foreign line,
relock after a slip), and ``rx_core`` against ideal samplers and an idle-line stand-in for the
slicers (the slew stage, the vote sense, the dead band, the latency, lock from every code, 10^6 bits
at +-300 ppm, calibration that converges with and without a common offset, counts only words
sampled on its trial codes, reports a PRBS line as not idle and times out beyond the range of one
slicer and beyond both trims, the reset values of the codes, the training sequence and the loss of
lock). The case of a line that
alternates every bit is a listed miss, as described under offset calibration.

The sign-off bench ``reset`` (``tb/reset/run.sh``) runs ``rx_core`` in Icarus from unknown flops
through an asserted rst_n and 400 c2 cycles after its release with the bus idle and din at 0, and
prints the number of outputs with an unknown or floating bit. It fails when the simulation does not
finish, when the figure is missing, or when no output is unknown before the reset, since then it
could not see one. The run ``signoff sim signoff/edesel.toml reset`` printed
``unknown_outputs = 0``.
