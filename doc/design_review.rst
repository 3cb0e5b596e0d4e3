Design review
=============

The plan of the receiver was reviewed before design work by reviewers who had no part in it. A
second reading of the plan and the specification followed later. Every finding that held for the
plan is listed below with its failing case, its severity, the fix that the plan or the design
carries, and the test or run of this project that covers it. A finding whose part is not built
yet says so plainly, and its part stands on the pending list of the sign-off configuration.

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
       pair and an edge bit in a data position. The ``edge_votes`` run is not built yet.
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
     - The slicer's trim transfer bench prints its range and largest step. The
       ``slicer_offset`` bench over 20 seeds is not built yet.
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
     - The CPU time of each bench is recorded from the sign-off run in the datasheet.
   * - R11
     - A down step shortens one c2 cycle to 492.2 ps against a 500 ps timing.
     - Minor
     - 11 ps of clock uncertainty on c2 and clk_word.
     - Not covered yet. The flow is not built.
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
