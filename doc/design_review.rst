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
     - Not covered yet. The logic is not built.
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
     - Not covered yet. The logic is not built.
   * - R6
     - A restart that calibrates on live PRBS ends at an inner edge of the eye, 30 mV off.
     - Serious
     - Calibrate once after reset on an idle line, restart at acquisition keeping the trims.
     - Not covered yet. The logic is not built.
   * - R7
     - The model samples at the mux edge while the StrongARM samples several ps later.
     - Serious
     - The slicer's aperture delay is characterised and added to the clock edge.
     - The slicer bench measures the aperture delay at each corner, and the lane's code sweep
       samples at clock edge plus aperture. The model agreement rows are not built yet.
   * - R8
     - The lane's CTLE offset narrows the transistor eye at 0 V against an offset-free model.
     - Serious
     - Both eyes are measured at the level midway between the inner rails.
     - The eye measurement's unit test with a DC-shifted waveform. The model agreement rows are
       not built yet.
   * - R9
     - A 12 ns loop latency puts the phase crossover at 20.8 MHz.
     - Serious
     - Phase detector and proportional path at 2 GHz, latency at most 4 ns.
     - Not covered yet. The logic and the model are not built.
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
     - Not covered yet. The model is not built, and the lane still picks its own code.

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
     - Not covered yet. The logic is not built. The rule stands in the datasheet's description
       of ``offset_cal``, and a logic bench case with PRBS during calibration is on the pending
       list.
   * - S2
     - Once payload replaces PRBS, an error-free PRBS checker as the lock criterion drops
       ``rx_valid`` and retrains forever, and ignoring it leaves no loss-of-lock detection.
     - Serious
     - PRBS errors are ignored after ready. Loss of lock is defined by the phase detector's vote
       statistics, independent of the data, or retraining is started only by a register command.
     - Not covered yet. The logic is not built. The rule stands in the datasheet's description
       of ``train_seq``, and a logic bench case that switches to non-PRBS data is on the pending
       list.
   * - S3
     - The pulse response keeps the CTLE's idle level, and the slicer offset characterised through
       the CTLE contains it again, so the model counts the CTLE offset twice and the logic hands
       the lane a trim off by that offset.
     - Serious
     - The model's offset(trim) is the slicer's own offset referred to its input, with the
       measured CTLE idle level subtracted. A transistor check confirms that each trim code
       handed to the lane leaves at most 10 mV with the line idle.
     - Not covered yet. The model is not built. The rule stands in the datasheet's description of
       the model, and the transistor check is on the pending list.
