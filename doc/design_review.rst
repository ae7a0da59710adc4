Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working
concrete cases by hand from the PDK's model files. A second reading of the plan and specification added
cases 15 to 18. A review of the first cut, which read the circuits and ran its benches again in copies,
added cases 19 to 28. Each finding below names the case that fails, how serious it is, what was changed,
and the bench or run that now covers it. A finding that belongs to a part not yet built is covered by a row
on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An increment on an empty bucket ends every transfer in subthreshold, so one full-scale bin
       leaves 17 to 28 % behind per transfer and a 10 nA bin about half.
     - serious
     - A 1 pC fat zero enters A[1] every bin, so each transfer ends 0.25 V into its tail. The voltage
       budget was redone for the 5 pC largest packet.
     - ``cte`` bench (increment on the fat zero and the largest packet), ``staircase``
   * - 2
     - The conveyor's 8 to 10 fF output node shares charge with A[n] at every phi3, so a stage
       reaches only 99.05 %.
     - serious
     - The phi3 switch is placed at the bucket and the node is kept under 4 fF. Every stage of the
       ``cte`` bench has its own conveyor.
     - ``cte`` bench
   * - 3
     - With the shield gate at VDD, the shield leaves saturation for packets above 0.52 V at ff_hot and
       the largest packet loses about 1.4 % of full scale a transfer.
     - serious
     - The shield gate sits at VSH, made on chip about 0.3 V above VGG.
     - ``cte`` bench, largest packet
   * - 4
     - Shorting C2 during reset leaves the OTA offset (sigma about 1.9 mV) in every output, against a
       1.25 mV residual budget.
     - serious
     - Offset-storing reset: the OTA is closed in unity feedback and C2's output plate is taken to the
       reference while RST is high.
     - ``whole`` bench (zero bins), 30-sample ``diff_offset`` run (``make mismatch``)
   * - 5
     - At the 1 kHz bin rate the output bucket's junction leakage droops packet t for 1 ms but packet
       t+1 for 1.25 us, which leaves about 1.75 mV at OUT.
     - serious
     - OUT is sampled at the end of the bin, the trim switches sit on the OUT side of C2, and the model
       takes a 1 ms hold of bbd_out with the differencer at 70 C.
     - model's 1 kHz dynamic range (pending with the model)
   * - 6
     - Stacked diodes put the cell cascode's source at 0.79 V at ss_cold, so COL needed 0.88 V and IIN
       reached 1.78 V.
     - serious
     - Wide-swing cascode with its bias C from an IBC replica.
     - ``staircase`` (IIN and COL extremes printed), ``memory``
   * - 7
     - Floating buckets start near 0 to 0.5 V, the first phi1 drives A[n] below VSS, and 16 bins cannot
       flush the 185 pC of excess charge.
     - serious
     - A counted line clear fills the line to VR from the sink before the first bin, and VALID stays
       low for 18 bins (see 28).
     - ``whole`` and ``cte`` benches, own rows ``bucket_headroom`` and ``bucket_headroom_stage``
       (every bucket 0.2 V inside both rails, missed at the high rail and pending)
   * - 8
     - The kit's level shifter may not flip at VDDD 1.08 V against VDD 3.6 V.
     - serious
     - The macro has its own shifters with a strong pull-down, checked over every process, both
       temperatures and both supply extremes.
     - ``shifter`` bench
   * - 9
     - Average power at the 4 us test bin is 361 to 466 uW, over the 350 uW limit.
     - serious
     - The power row is the product's average at the 1 kHz bin rate, computed from one test bin's
       energy and the held state's power.
     - ``power`` bench and the tests of its measurement
   * - 10
     - About 1,750 PSP devices and 34 bins put all locked rows at 470 to 620 core-minutes against 240.
     - serious
     - A budget per bench, short lines for tap and cte, CLK kept in the digital domain, and 10 ns
       print steps. See 21 for the run time of the macro benches.
     - run times printed by ``make test``
   * - 11
     - The kT/C noise of the line's 33 resets is 0.7 to 1 mV rms at OUT, which no transient shows.
     - serious
     - The fixed residual terms are held to 0.3 mV, and the whole bench adds the rms noise at OUT,
       simulated at the corner, to the residual (see 22).
     - ``whole`` bench (``noise_est_mv``)
   * - 12
     - The OTA's phase margin in the reset state (feedback factor 1) is 24 to 42 degrees when it is 55
       degrees while sampling.
     - minor
     - The ota bench reports the worst of the sample, hold and reset states at trim codes 0 and 31.
     - ``ota`` bench
   * - 13
     - Gate lines 2.5 mm long with 24 unit gates and the source's 0.2 pF cannot settle in 3.5 us.
     - minor
     - A compact array with COL routed to the conveyors, the source capacitance stated, and wire loads
       counted.
     - ``conveyor`` bench (column wire at 10 nA), array wire estimates
   * - 14
     - VALID rose before OUT had settled, and during the warm-up.
     - minor
     - VALID is high for ticks 14 to 15 (and the held state) and low for the first 18 bins.
     - sequencer timing in ``whole`` (VALID checked at every sampled bin)
   * - 15
     - After a 10 ms reset with the transfer gates on, every bucket creeps about 75 mV above its running
       level, and the first full packet reaches the output near bin 26 while VALID is already high.
     - serious
     - The sequencer holds the transfer gates off while RST_N is low, then runs a counted 20 us line
       clear (80 ticks) after the release, then the 18 warm-up bins. The ``long_reset`` bench finds
       the buckets at 42 to 76 mV at the release, but the first valid bin still 0.34 to 3.7 mV off
       the steady level at four corners (pending).
     - ``long_reset`` bench (``long_reset_startup``, 0.3 mV), sequencer RTL
   * - 16
     - Each reset dumps C2's charge from the previous output onto the weak REF divider, and REF is still
       22 mV off when RST ends, which moves OUT by 36 % of full scale in a 1 ms bin.
     - serious
     - In tick 0 C2's output plate stays on OUT while RST shorts OUT to the summing node, so C2
       empties into the OTA. The plate goes to REF in tick 1 only, and REF supplies just C2 times the
       offset. A scratch run of the differencer with REF recovering in about 2 us, standing in for a
       production bin, gave -0.18 mV after a +1 V output (-2.7 mV with a separate divider in tick 0).
       The ``ref_settling`` bench confirms REF (back within 0.09 mV when C2's plate leaves it). The
       1 ms bin after a +1 V output read 8.3 to 9.9 mV low while the follower shared the PBO line
       with the OTA. With separate bias lines for the follower and the OTA it reads within 0.16 mV
       at the five corners.
     - ``ref_settling`` bench (``ref_settling_error``, 0.3 mV), ``whole`` bench at the test bin
   * - 17
     - Nonlinearity, dynamic range and charge-transfer efficiency are required extracted, but only single
       blocks are drawn, so a 12 fF conveyor output node or coupling between stages would pass unseen.
     - serious
     - The assembled line with its conveyors is to be drawn and extracted, and the staircase, whole
       and cte benches run on it.
     - pending with the layout
   * - 18
     - The staircase drives column 16 only, so packets stay near 1 pC while the line and the follower
       must handle 5 pC, and the shield may leave saturation at ss_cold for the last bins of a full
       packet.
     - minor
     - The staircase runs a second pass with the other fifteen columns at full scale through their
       own cells and conveyors, and reports the worse figure. At tt that pass takes OB to 0.27 V and
       moves VSH by 48 mV; VSH and the fat zero are still to be rebudgeted for 5 pC at ss_cold.
     - ``staircase`` bench (``nonlin_loaded_pct``, ``ob_min_v``); the rebudget is pending
   * - 19
     - The clock was made inside the Icarus wrapper, so every sequencer edge reached the analog side
       at the next time point. The phi3 window came out 248 or 258 ns at random, and the fat zero's
       4 uA moved a packet by up to 40 fC (16 % of full scale), which was the tap bench's 12.4 %.
     - serious
     - The clock is a ``d_osc`` on the ngspice side that feeds the co-simulation, and the sequencer
       runs as a Verilator library built by the Makefile (no clock of its own, no unused output, no
       time reversal).
     - ``phi3_spread_ns`` of the ``whole`` bench, its own row at 0.1 ns; ``tap`` over 30 samples
   * - 20
     - The macro decks and the trim script set looser tolerances after the sign-off's, and the later
       line won. 100 pA over a bin is 0.4 pC against a 0.25 pC full-scale bin.
     - serious
     - The sign-off's set (gear, reltol 1e-4, sparse solver) serves every bench. Two decks set their
       own beside their convergence record: the whole deck runs at reltol 1e-3 with KLU for its run
       time, and the cte deck at reltol 1e-5. Each record reruns its bench at a decade tighter
       reltol and at half the step cap.
     - ``make convergence``, recorded in ``doc/results/convergence.txt`` (tap, cte) and
       ``doc/results/convergence_whole.txt``
   * - 21
     - A whole-macro run took over an hour of CPU and stopped with ``timestep too small`` 6 ns after a
       bin edge.
     - serious
     - The sequencer's outputs come 12 ns after the clock, longer than the 10 ns step cap, so the
       co-simulation never cuts an accepted step short. The output bridges are d_to_real and
       real_to_v pairs, and the edge marker puts corners only at the edges that move an output.
       The bias pins are fed by sources with a real reference's compliance. The whole deck runs at
       its own reltol of 1e-3 with KLU. Every macro bench runs in CI. The whole run now ends at tt
       in 41.6 CPU-minutes, still above the 30 aimed at (pending as ``macro_run_time``).
     - ``whole`` bench at every corner; CPU times printed by ``make run-times`` in CI
   * - 22
     - dynamic_range was judged on a residual bench whose zero bins follow a line that never carried
       signal, beside a noise formula at 27 C.
     - serious
     - The whole bench takes full scale from its gain fit and the residual from zero bins after the
       warm-up pass and after its event's pass, and adds the rms noise at OUT from a ``.noise``
       simulation of the output path and the line's transfer noise at the corner. The residual
       bench is gone. The residual that this showed has two causes, both found in the whole
       deck: REF still settling from power-up at ss_cold (its divider legs are now halved), and
       VSH's recovery from the plate kicks, which every bucket follows through its shield's channel
       and which the reset and the end-of-bin sample see at different points (not mended yet).
     - ``whole`` bench (``dr_db``, ``residual_mv``, ``noise_est_mv``) at every corner
   * - 23
     - The input pin sits at the unit's VGS, so the bench's 100 MOhm source takes 3 to 7 nA of a
       10 nA input.
     - serious
     - The pin table states 1 GOhm as the least source resistance, and the whole, power,
       staircase, tap and trim benches drive their inputs from it; the conveyor and memory benches
       keep 100 MOhm. The staircase's smallest step (10 to 19.3 nA a channel) then read 97.2 % of
       the 1 uA gain at ff_hot, where 100 MOhm had given 93.0 %.
     - ``staircase`` bench, own row ``small_step_gain`` (95 to 105 %) at every corner
   * - 24
     - The conveyor's margin was not taken at zero column current, and the column wire differed from
       bench to bench (25 to 200 fF).
     - minor
     - The conveyor bench adds the bleed-only case, and one column-wire estimate
       (``circuits/column_wire.sp``) serves the conveyor, staircase and tap benches. The array, the
       memory bench and the cte bench keep their earlier loads for now (pending).
     - ``conveyor`` bench
   * - 25
     - The fat-zero source's regulated cascode had no stability figure.
     - minor
     - A loop-margin bench for the fat-zero source, held to 45 degrees by a row of the project's
       own configuration.
     - ``fatzero`` bench, ``fatzero_phase_margin`` row
   * - 26
     - The power bench added 20 uW for the logic as a typed number.
     - minor
     - The logic's power is estimated from the synthesised sequencer and the kit's Liberty data at
       every run, and printed under a name that says so.
     - ``power`` bench
   * - 27
     - The tap figure is sample to sample, not tap to tap, because each sample includes the channel
       mirrors and the output bucket that every tap shares.
     - minor
     - Kept as the stricter reading.
     - ``tap`` bench
   * - 28
     - VALID marked bin 17, whose difference still carried the start-up (16 % of full scale off the
       fitted line in the first finished run).
     - serious
     - VALID stays low for 18 bins, and the whole bench judges its outputs from bin 18.
     - ``whole`` bench (VALID checked at the end of bins 17 to 39), sequencer testbench
