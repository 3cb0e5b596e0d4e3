Design review
=============

The plan of the receiver was reviewed before design work by reviewers who had no part in it. A
second reading of the plan and the specification followed later. Every finding that held for the
plan is listed below with its failing case, its severity, the fix that the plan or the design
carries, and the test or run of this project that covers it. Every part that a finding concerns
is built, and a finding whose fix misses a figure says so, with its row on the pending list of
the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The four slicer outputs change at four instants a quarter period apart. One divided
       clock captures them in a window of about 13 ps at typical, and a capture 45 to 50 ps
       after the data edge swaps every data pair.
     - Serious
     - A rank of ``retime_ff`` cells brings all four outputs onto ``clk_dn``, each sampled at
       least 60 ps after its own clock.
     - The lane bench. Its bit compare takes ``din`` in the stated order with one alignment for
       the whole window and no search between paths, and its unit tests catch a swapped data
       pair and an edge bit in a data position. The lane's own transient ends with a segment in
       which the edge code is two steps early, its ``din`` goes through the logic's phase
       detector, and the project's row ``edge_votes_sense`` holds the late votes at zero.
   * - R2
     - A select retimed on the mux output and then decoded arrives 50 to 115 ps after the phase
       edge, where old and new phase may differ, giving a runt clock pulse.
     - Serious
     - Decode first, synchronise each one-hot line by flops on the complement of its own phase,
       switch the new line on one period before the old one off, AND-OR mux.
     - The ``phase_mux`` bench steps up and down through every code and the wrap, and the
       project's row ``phase_mux_short_pulses`` holds its count of short or missing pulses at
       zero at every corner.
   * - R3
     - A manual write from code 0 to 8 passes through a third code and splits the clock.
     - Serious
     - Every code change passes one slew stage of at most one step per c2 cycle.
     - Case 5 of the ``logic`` bench writes a far manual code (0 to 8) and checks that
       ``sel_data`` moves one Gray step a c2 cycle with ``sel_edge`` four steps ahead, and the
       unit bench of ``rx_core`` (``far_manual_write_moves_one_gray_step_a_cycle``) checks the
       same on the logic alone.
   * - R4
     - A trim range of +-70 mV covers only 2.7 sigma of the 26 mV offset it cancels.
     - Serious
     - Trim range at least +-120 mV at the slicer input with a step of at most 4 mV.
     - The slicer's trim bench prints its range and largest step (±88.1 to ±116.7 mV and 1.52 to
       2.42 mV over the corners and wire loads, on the seven-bit trim). The ``slicer_offset``
       bench calibrates the common code and the four slicers through the front end over the
       mismatch seeds 1 to 20 at every corner and both wire loads and prints the worst residual,
       held at 10 mV by the specification's rows, and how far the worst trims lie from the ends
       of their ranges. It found that the calibration sees about 44 mV sigma of offset, most of it
       the CTLE's own, against the 26 mV assumed here, which led to the common trim of finding
       D2. On the steering-pair common trim the worst residual is at most 8.77 mV at every corner and
       wire load, as the datasheet's section Offset over mismatch gives.
   * - R5
     - A boost change after calibration leaves the trims stale by about 10 mV sigma.
     - Serious
     - The boost code takes effect only at a training start from reset, which recalibrates.
     - Case 6 of the ``logic`` bench writes a boost code while ready and checks that the
       ``boost`` output takes it only at the next training started from reset.
   * - R6
     - A restart that calibrates on live PRBS ends at an inner edge of the eye, 30 mV off.
     - Serious
     - Calibrate once after reset on an idle line, restart at acquisition keeping the trims.
     - Case 4 of the ``logic`` bench takes the line dead after ready and checks that training
       restarts at acquisition with the trims kept, and case 2 is the calibration that cannot
       converge and must time out.
   * - R7
     - The model samples at the mux edge while the StrongARM samples several ps later.
     - Serious
     - The slicer's aperture delay is characterised and added to the clock edge.
     - The characterisation measures each slicer's aperture delay at the corner, and the model
       samples at its clock edge plus that delay. The ``lane`` bench hands the model's codes to
       the transistor lane, whose PRBS rows hold at every corner, and prints the sampling margin
       of both, held by the row ``model_sampling_margin``.
   * - R8
     - The lane's CTLE offset narrows the transistor eye at 0 V against an offset-free model.
     - Serious
     - Both eyes are measured at the level midway between the inner rails.
     - The pulse characterisation keeps the CTLE's idle level with the lane's mismatch seed. The
       eye measurement's unit test with a DC-shifted waveform, and the ``lane`` bench's rows
       ``model_eye_height`` and ``model_sampling_margin``, which measure both eyes with the same
       code.
   * - R9
     - A 12 ns loop latency puts the phase crossover at 20.8 MHz.
     - Serious
     - Phase detector and proportional path at 2 GHz, latency at most 4 ns.
     - Case 7 of the ``logic`` bench prints the loop latency from a ``din`` group to a moved
       ``sel_data`` (2.5 ns, five c2 cycles) against 4 ns. The model's ``jtol_20mhz`` row is
       printed by the ``model`` bench.
   * - R10
     - The CI budget did not add up once faults rerun their rows at every corner.
     - Serious
     - A few trim codes interpolated, searches inside one ngspice process, block
       characterisation within 3 CPU minutes a corner.
     - The CPU time of each bench is recorded from the sign-off run in the datasheet. The
       characterisation runs in every ``lane`` and ``model`` run and prints ``char_cpu_s``. The
       circuit fault aimed at the model (``phase_mux16`` line 5 with its two phases swapped) is
       caught by the project's row ``lock_any_phase_typical``, which holds the lock row at
       typical alone, so the fault reruns one model bench. The logic fault (the phase detector's
       edge groups swapped) reruns only the ``logic`` bench. The ``slicer_offset`` mismatch bench
       runs its 20 seeds two at a time, one ngspice process a seed, and the circuit fault on the
       trim reruns only the project's row ``slicer_offset_typical``, which holds its figure at
       typical alone.
   * - R11
     - A down step shortens one c2 cycle to 492.2 ps against a 500 ps timing.
     - Minor
     - 11 ps of clock uncertainty on c2 and clk_word, raised to 17 ps by L9.
     - The ``flow`` bench's slack rows (flow_setup_slow, flow_hold_slow, flow_setup_fast,
       flow_hold_fast) with 17 ps of setup uncertainty on both clocks, and the fault of the late
       derate, which the slow setup row catches.
   * - R12
     - Edge slicers deciding near zero resolve late and eat the demux overlap.
     - Minor
     - Subsumed by R1.
     - As R1.
   * - R13
     - With a DC channel the far end sets the pad common mode, near 0 V.
     - Minor
     - 100 nF board coupling capacitors in the channel model.
     - The channel model carries them, and the lane bench prints the pad common mode
       (``pad_cm_v``) from its own run.
   * - R14
     - A snapshot of a dithering code is one or two steps off centre.
     - Minor
     - The lane is handed the code nearest the mean of ``sel_data`` over the last 256 words.
     - The model's training ends with 256 words whose circular mean of ``sel_data`` gives the
       data code handed to the lane, which prints it (``data_code``). The PRBS rows at every
       corner run on it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Offset calibration runs while the far end sends PRBS-7. Inside the eye the count of ones
       stays at 64 of 127, just above half, so the search ends where the first ones flip, at the
       inner rail, about eight steps from the correct trim, and the straddle check still passes.
     - Serious
     - Besides the straddle check, ``offset_cal`` must see nearly all ones a few codes to one
       side of the final code and nearly all zeros a few codes to the other, and otherwise
       report a live line.
     - Case 3 of the ``logic`` bench sends PRBS during calibration and checks that STATUS
       reports a line that is not idle. A line that alternates every bit is not reported as not
       idle, because each half-rate slicer then sees a constant level; the unit bench of
       ``rx_core`` keeps that case as a listed miss.
   * - S2
     - Once payload replaces PRBS, an error-free PRBS checker as the lock criterion drops
       ``rx_valid`` and retrains forever, and ignoring it leaves no loss-of-lock detection.
     - Serious
     - PRBS errors are ignored after ready. Loss of lock is defined by the phase detector's vote
       statistics, independent of the data, or retraining is started only by a register command.
     - Case 4 of the ``logic`` bench sends random payload after ready for 10,000 words and
       checks that ``rx_valid`` stays, then takes the line dead and checks that loss of lock is
       found from the votes and training restarts at acquisition.
   * - S3
     - The pulse response keeps the CTLE's idle level, and the slicer offset characterised through
       the CTLE contains it again, so the model counts the CTLE offset twice and the logic hands
       the lane a trim off by that offset.
     - Serious
     - The model's offset(trim) is the slicer's own offset referred to its input, with the
       measured CTLE idle level subtracted. A transistor check confirms that each trim code
       handed to the lane leaves at most 10 mV with the line idle.
     - The threshold characterisation drives the slicers directly, so the model's threshold is
       the slicer's own, and the pulse response carries the CTLE's idle level once. The ``lane``
       bench runs the front end and slicers with the line idle and the handed trims and prints
       the worst residual offset (``residual_mv``), held by the project's row
       ``lane_residual_offset`` at 10 mV.

Review of the first lane
------------------------

The first lane that carried PRBS-7 at every corner was read as a lane is read at a design review:
its netlists, its benches and the waveforms of a sign-off run. Each finding below was repaired in
the design or its benches, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``clk_dp`` and ``clk_dn`` drove a slicer, the retimers, ``clkdiv4`` and 14 fF, while
       ``clk_ep`` and ``clk_en`` drove one slicer and 6 fF. The mux output moves about 0.6 ps
       per fF at the slow corners, so a loop that centres the edge samples would leave the data
       samples 7 to 14 ps off the eye's centre.
     - Serious
     - All four mux outputs drive one slicer, one ``clock_buffer`` input and 6 fF. The data-side
       buffer drives the retimers, a ``retime_latch`` for d1 and ``clkdiv4``, and an identical
       buffer on the edge clocks drives nothing.
     - The ``lane`` bench measures the four clocks of every run (``lane_clocks``) and prints the
       data-to-edge spacing error and the even/odd skew, held at 3 ps by the project's rows
       ``lane_spacing_error`` and ``lane_even_odd_skew`` at every corner and both wire loads.
   * - L2
     - The bit compare read only the data bits, so a stuck, swapped or mistimed edge path passed
       every row.
     - Serious
     - ``lane_compare`` checks every edge bit that lies between two equal data bits and counts
       the early and late votes of the others.
     - The project's rows ``lane_edge_errors`` at every corner and both wire loads, and the unit
       tests of ``lane_compare`` with a stuck, a swapped and a late edge path.
   * - L3
     - The ``phase_mux`` bench loaded each output with 12 fF, where the lane puts 18 to 35 fF.
     - Serious
     - The bench loads each output as the lane does (slicer, clock buffer and what stands behind
       it, wire), for the data mux in the sign-off run and for the edge mux by a design target.
     - The ``phase_mux`` bench's rows ``phase_step``, ``phase_step_wire2x`` and
       ``phase_mux_short_pulses``.
   * - L4
     - The front-end benches loaded the CTLE with 8-fin gate capacitors in place of the four
       slicers, whose 16-fin input pairs kick back.
     - Minor
     - The return-loss, boost, eye and linearity benches load the CTLE with the four slicers and
       their next stages, clocked in transient and held high or low in the AC benches, the worse
       state taken.
     - The ``return_loss`` bench's rows at every corner and both wire loads, and the front-end
       design benches (``benches/ctle``).
   * - L5
     - The retimed nets carried no wire.
     - Minor
     - 4 fF of wire on each retimed net.
     - The PRBS rows of the ``lane`` bench.
   * - L6
     - Resolution, trim and aperture were characterised at 0.55 and 0.62 V, while the CTLE
       delivers 0.51 to 0.56 V.
     - Minor
     - The slicer benches and the characterisation take each corner's CTLE output common mode
       from the front end's own operating point.
     - The slicer design benches (``benches/slicer``) and the characterisation in every ``lane``
       and ``model`` run.
   * - L7
     - The energy that the bench phase sources deliver into the lane's phase inputs was not
       shown.
     - Minor
     - The lane prints it apart from the receiver's energy (``phase_energy_pj_per_bit``), as
       the supply voltage times the charge into the phase inputs.
     - The ``lane`` bench at every corner.
   * - L8
     - The lane cost 19 to 24 CPU minutes a corner, about 90 minutes of CI on a 2-core machine
       before the model and the logic were added.
     - Serious for landing
     - Two synchroniser flops a select line in place of three, the trapezoidal rule with KLU,
       tanh-shaped bench phases and a run of 10.05 ns that compares 128 bits after 32 UI.
     - The CPU time of every bench, recorded from the sign-off run in the datasheet.
   * - L9
     - A down step shortens one data-clock period by up to 16.65 ps (ss_0p665v_125c, doubled
       wires, final muxes), more than the 11 ps that the plan gave the logic's timing.
     - Minor
     - The logic's constraints must allow 17 ps of clock uncertainty.
     - The ``flow`` bench's slack rows, timed with 17 ps of setup uncertainty on c2 and
       clk_word.
   * - L10
     - Local runs used a runner of their own with a second copy of the corner header.
     - Minor
     - Every local run goes through ``signoff sim``, on ``signoff/edesel.toml`` or on a design
       configuration beside its bench folder; the runner and its header are gone.
     - The ``make`` targets of each bench folder.
   * - L11
     - The link model and the waveform measurements shared one folder.
     - Minor
     - ``model/`` holds the link model, ``measure/`` the waveform measurements and their tools.
     - The build (``make``) and the unit tests (``make test``).
   * - L12
     - On the logic's codes at ss_0p665v_125c with doubled wires, four e0 bits of 64 checked read
       the e0 decision of the period before. Its second retiming flop had half a period for the
       first flop's clock to q (39.3 ps) and its own setup (23.2 ps).
     - Serious
     - The second e0 stage is a ``retime_latch`` on the buffered clk_dn, as on d1, and the first
       flop takes e0_b.
     - The project's rows ``lane_edge_errors`` and ``lane_edge_errors_wire2x`` at every corner.
       The same corner then printed no edge error.

Review of the built specification
---------------------------------

When every part of the specification had been built, its netlists, benches and logic were read
again as a lane is read at a design review, and the link model was run against the logic's unit
benches. The findings on the offset path (D1 to D3) are repaired. The others belong to later work,
and the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The slicer's trim gates hung on R-2R ladders of about 44 kohm with a 5 fF hold capacitor,
       which the latch's drains kicked every period, so the flip leaned on the last decisions by
       2 to 15 mV, calibration trials near the ends of the range were judged on the wrong side,
       and every trial waited 9 to 18 periods for the ladder.
     - Serious
     - Complementary 7-bit R-2R ladders of 12.5 kohm at the trim gates with no hold capacitor,
       so a kick is gone within the period. The trim settles within a period and the calibration
       judges a trial on the words after its pipeline latency.
     - The ``slicer_history`` bench (rows ``slicer_history`` and ``slicer_history_wire2x``, at
       most 1 mV at every corner) and the ``slicer_offset`` bench. The trim gates are no longer
       the cause, but the rows are not met: with every test value settled before its sample the
       bench gives 1.27 to 3.17 mV with single wires and 0.41 to 1.80 mV with doubled wires
       (slicer_history README, one run at each corner and wire load). They stand on the pending
       list with seven attempts in the failure note on the flip that follows its recent inputs.
   * - D2
     - About 44 mV sigma of offset reached the slicers, most of it the CTLE's own and common to
       all four, so a slicer trim alone needed an impractical range and a bad seed's eye sat off
       centre in the CTLE's compression. The lane had run on seed 1 only.
     - Serious
     - A common trim ``ctle_offset`` on the CTLE output, searched first on the sum of the four
       ones counts, then each slicer's own trim (edesel receiver architecture, section Offset
       calibration).
     - The ``slicer_offset`` bench prints the sigma of the CTLE's share and each slicer's largest
       distance from its seed's median, and the lane was run on the worst seed of the offset run
       (datasheet, section Offset over mismatch). The binary-weighted common trim jumped at a
       carry under mismatch and pinned a slicer trim at ss_0p665v_125c (16.17 mV). The common trim
       is now a steering pair on complementary R-2R ladders, monotonic on every mismatch seed
       tried, and it takes the CTLE's share (21.5 to 36.2 mV sigma over the corners). All eight
       offset runs meet the 10 mV row (3.26 to 8.77 mV) with no trim pinned. The lane on the worst seed
       of these runs (seed 2, ss_0p665v_m40c, doubled wires) carried 128 PRBS-7 bits without
       error and left 4.59 mV with the logic's trims.
   * - D3
     - 56 of the slicer's 85 devices turned the sign-magnitude code into ladder bits and drove
       the ladders.
     - Serious for cost
     - The logic sends the offset-binary level. The slicer has 43 devices, of which 14 are the
       inverters of the complementary ladder.
     - The device count in the circuits README and the CPU table of the datasheet.
   * - D4
     - The sign-off run took about 940 CPU minutes and a fresh clone's CI 117 minutes on 8 cores.
     - Serious
     - A budget and a lever for each bench (edesel receiver architecture, section Benches and
       rows).
     - The CPU of each bench from the sign-off run, in the datasheet's CPU chapter. In the
       sign-off run at 31cc8a8 the rows took 265 CPU minutes of ngspice analysis and the flow 18,
       the whole run about 312 CPU minutes with its faults, in 47 minutes of wall time on 8 cores
       (561 CPU minutes and 80 minutes at 44d656e, about 940 before the budgets). The offset bench
       took 721 to 1001 s a run, the lane 426 to 935 s with its last segment inside the compared
       window, the flow 1082 s on a stepped router schedule. Every bench but return_loss misses
       its budget in most of its runs, and the whole run misses its 160 CPU minutes, so a machine of 2 cores could
       not finish it within 120 minutes. The misses stand on the pending list with their
       attempts.
   * - D5
     - An idle line after ready keeps ``rx_valid`` high with noise in ``rx_data``.
     - Serious
     - Signal detect with e1's trim moved, and slicer noise in the model.
     - Not covered yet. ``signal_detect`` stands on the pending list.
   * - D6
     - A retrain from the error state reaches ready on stale trims.
     - Serious
     - A retrain starts from reset unless a calibration has passed at the boost in force.
     - Not covered yet.
   * - D7
     - Legal dead-band settings lose tracking while ``rx_valid`` is high.
     - Serious
     - Refuse or clamp what cannot track, and list the legal range.
     - Not covered yet.
   * - D8
     - The loop latency in the model is a guess.
     - Serious
     - The lane measures the delays and the model takes them.
     - The lane bench's last segment moves the edge code at two c2 edges and measures, on
       transistors, the c2 edge to the moved mux output edge and the din latency from a slicer
       decision (datasheet, section Last segment of the lane). The link model reads both from
       ``loop_latency.txt`` in place of its estimates, with a row measured at every corner and
       wire load. The model bench has run on them at every corner with single wires.
   * - D9
     - The model's slicers are noiseless.
     - Minor
     - An input-referred slicer noise in the model.
     - Not covered yet.
   * - D10
     - ``link agree`` refuses options its usage gives.
     - Minor
     - Honour the options or narrow the usage.
     - ``link agree`` takes ``--pattern`` (PRBS-7 or PRBS-15) and ``--jitter-ps``, and the usage
       names the options of each command. The model's command-line test in ``make test`` runs
       agree with both options, checks a PRBS-15 eye against a known answer, fails a bad pattern
       or value with exit 2 and checks the usage against what each command accepts. ``make
       model-agree-prbs15`` compares the model's eye with the transistor lane's on PRBS-15 at
       one corner (datasheet, section Model against transistors).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The CPU budget was set without the measured figures.
     - Serious
     - Budgets from the measured figures, each with a lever.
     - The CPU of each bench from the sign-off run, in the datasheet's CPU chapter. The offset
       bench's lever, the flow's settings and router schedule, the lane's last segment inside its
       compared window in place of a separate bench, and the characterisation's narrowed
       threshold windows are built. A lighter phase mux (a Johnson-coded cell of 654 devices) was
       built and run but is not in the lane, because its synchronisers do not regenerate
       (failure note on the Johnson-coded phase mux).
   * - A2
     - The data loop could not track 5000 ppm of spread-spectrum clocking.
     - Serious
     - A frequency word and drift path of at least ±6000 ppm.
     - Not covered yet. The rows ``ssc_slips`` and ``ssc_bits`` stand on the pending list.
   * - A3
     - A 6-bit trim could not give ±80 mV with 2.5 mV steps over the spread of the trim gain,
       and the common step cancels the median of the slicers, not their mean.
     - Serious
     - Seven bits for both trims, sized at the corners of least and most gain about the median.
     - The slicer trim bench (range ±88.1 to ±116.7 mV, largest step 1.52 to 2.42 mV over the
       corners and wire loads, monotonic), the common trim's bench (range ±167.1 to ±238.2 mV,
       largest step 3.28 to 4.85 mV, monotonic on five mismatch seeds) and the ``slicer_offset``
       bench, which prints each slicer's largest distance from its seed's median (61.2 to 98.4 mV
       over the runs on the steering pair). No trim reached an end of its range, and the worst
       seed's codes stay at least 15 levels from either end.
   * - A4
     - The ring could not cover the corners with a KVCO of at most 8 GHz/V.
     - Serious
     - A 3-bit coarse band chosen by counting against the reference.
     - Not covered yet. The multiphase loop is not built.
   * - A5
     - The loop's power could neither drive the phase nets nor meet the jitter budget.
     - Serious
     - Phase buffers of 0.15 mA, a ring of about 2 mA, 40 MHz of bandwidth.
     - Not covered yet.
   * - A6
     - Filter phase margin, the edge-code scan for the boost choice, the divider's load on ph0,
       the pads' settling before calibration, training before the loop locks.
     - Minor
     - As the architecture now gives them.
     - Not covered yet.
