Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working
concrete cases by hand from the PDK's model files. A second reading of the plan and specification added
cases 15 to 18. Each finding below names the case that fails, how serious it is, what was changed, and
the bench or run that now covers it. A finding that belongs to a part not yet built is covered by a row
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
     - ``residual`` bench, 30-sample ``diff_offset`` run (``make mismatch``)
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
       low for 17 bins.
     - ``whole`` and ``residual`` benches (bucket extremes printed)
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
       print steps. The finding still holds: one whole-macro run takes over an hour of CPU, so
       the macro benches, the staircase and the trim sweep run outside CI and their rows are pending.
     - run times printed by ``make test``
   * - 11
     - The kT/C noise of the line's 33 resets is 0.7 to 1 mV rms at OUT, which no transient shows.
     - serious
     - The fixed residual terms are held to 0.3 mV, and the residual bench prints the reset noise as an
       estimate beside the dynamic range.
     - ``residual`` bench (``noise_est_27c_mv``)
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
     - VALID is high for ticks 14 to 15 (and the held state) and low for the first 17 bins.
     - sequencer timing in ``whole`` (VALID checked at every sampled bin)
   * - 15
     - After a 10 ms reset with the transfer gates on, every bucket creeps about 75 mV above its running
       level, and the first full packet reaches the output near bin 26 while VALID is already high.
     - serious
     - The sequencer holds the transfer gates off while RST_N is low, then runs a counted 20 us line
       clear (80 ticks) after the release, then the 17 warm-up bins.
     - sequencer RTL; a 10 ms reset run is pending
   * - 16
     - Each reset dumps C2's charge from the previous output onto the weak REF divider, and REF is still
       22 mV off when RST ends, which moves OUT by 36 % of full scale in a 1 ms bin.
     - serious
     - In tick 0 C2's output plate stays on OUT while RST shorts OUT to the summing node, so C2
       empties into the OTA. The plate goes to REF in tick 1 only, and REF supplies just C2 times the
       offset. A scratch run of the differencer with REF recovering in about 2 us, standing in for a
       production bin, gave -0.18 mV after a +1 V output (-2.7 mV with a separate divider in tick 0).
     - ``whole`` and ``residual`` benches at the test bin; a 1 ms bin after a large output is pending
   * - 17
     - Nonlinearity, dynamic range and charge-transfer efficiency are required extracted, but only single
       blocks are drawn, so a 12 fF conveyor output node or coupling between stages would pass unseen.
     - serious
     - The assembled line with its conveyors is to be drawn and extracted, and the staircase, residual
       and cte benches run on it.
     - pending with the layout
   * - 18
     - The staircase drives column 16 only, so packets stay near 1 pC while the line and the follower
       must handle 5 pC, and the shield may leave saturation at ss_cold for the last bins of a full
       packet.
     - minor
     - The staircase is to be repeated with the other fifteen columns at full scale, reporting the
       worse figure, and VSH and the fat zero rebudgeted for 5 pC at ss_cold.
     - pending
