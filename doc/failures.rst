Design failures
===============

Each failure met while the circuits were brought up, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Whole-macro operating point ran for 8 minutes and failed
     - Gmin and source stepping cannot settle 128 latches, the level shifters and the floating
       buckets together, and the transient operating point that follows leaves latches
       metastable.
     - The macro benches ramp every supply from zero in 0.5 us and start the transient with
       ``uic``, which is also the power-up case that the line clear must handle.
   * - ``time reversal in Icarus Shim VPI`` errors voided the runs
     - ngspice rejected analog steps after Icarus had already advanced to a clock edge, and the
       co-simulation cannot roll the digital side back. The shim reports a reversal larger than
       one Verilog time unit, which was 1 ps.
     - The bench clock runs in a 10 ns time unit, equal to the largest analog step (10 ns), and
       starts after the supply ramp. Digital buffers move each analog edge 5 ns off the event that
       causes it.
   * - ``Timestep too small`` on the transfer-gate input at the start of the line clear
     - The output bridges had 0.3 ns edges into the level shifters.
     - The bridges have 1 ns edges through 2 kOhm, like a small logic cell.
   * - KLU stopped with a singular matrix
     - The silicided link resistor in the channel mirror has an internal node that KLU pivots on
       badly.
     - The benches stay on the default sparse solver. The whole deck alone uses KLU, which gave the
       same time points and iterations as the sparse solver over the first 30 us of the macro.
   * - A1 collected a drifting pedestal
     - B1 has no input. Left floating it crept up a few mV every bin and fed A1 through its
       tetrode.
     - B1 is tied to VDD with its plate at VSS, so its tetrode stays off in operation and fills A1
       during the clear.
   * - VDD dumped about 44 fC into the bucket at every phi3 edge
     - The conveyor's first steering pair (a pMOS to VDD on P3, a pMOS to the bucket on P3B) was
       briefly on together.
     - A minimum inverter makes one local steering signal, and an nMOS to VDD and a pMOS to the
       bucket switch on it, so both can never conduct at once.
   * - COL swung from 0.47 to 1.0 V and took 10 us to settle after a full-scale step
     - With no column current the conveyor's cascode turned off and its loop lost gain.
     - A 28 nA bleed keeps the cascode on. It adds 7 fC to every packet in every stage, the same
       for all packets.
   * - A transfer left 5 % of an increment behind
     - A transfer starts above threshold, so the share left behind is about the end current over
       the start current, not exp(-0.25 V / nUT).
     - Transfer devices of W/L = 40 (0.2 % left), shields of W/L = 20. This raises VR to about
       1.53 V at the typical corner (still open, see below).
   * - REF kicked by 8 mV at the reset edges
     - C2's plate switches overlapped and shorted OUT to REF.
     - Break-before-make control: each plate switch closes about 10 ns after the other opens.
   * - The previous output leaked into the next one in a production bin
     - Taking C2's plate to a separate divider in tick 0 still passed about 1/21 of its kick to REF
       in tick 1, which left -2.7 mV at OUT after a +1 V output.
     - In tick 0 the plate stays on OUT while RST shorts OUT to the summing node, so C2 empties into
       the OTA. The plate goes to REF in tick 1 only and REF supplies just C2 times the offset
       (-0.18 mV in the same test). The second divider was removed.
   * - Follower too slow to move C1 through 1 V in tick 12
     - 10 uA of follower bias slewed the 2 pF of C1 too slowly.
     - 12 uA: a 1 V step settles to 1 mV in 284 ns.
   * - Boosted empty bucket above VDD - 0.2 V at every corner (open)
     - The wide transfer devices put VR near 1.53 V, above the 1.34 to 1.49 V of the voltage
       budget, and the boost adds about 0.48 VDD.
     - Not fixed yet. A transfer-gate high level 0.15 to 0.2 V below VGG restores the margin
       (3.09 V at the typical corner with VGG at 2.25 V).
   * - The whole bench needed 50 to 70 CPU-minutes at tt and was cut at its 60-minute limit
     - A 30 us profile of the whole deck under the sign-off's set (gear, reltol 1e-4, sparse
       solver) took 37,509 iterations over 11,203 accepted time points, and 72 % of the time went
       into loading the PSP devices. Every clock edge carried three marker corners at about 17 time
       points each, though two thirds of the edges move no output. Each edge that moves an output
       still costs 100 to 180 points through the level shifters' latch flips and the conveyors'
       steering inverters, where the steps shrink to 10 to 30 ps.
     - The marker has corners only at the edges that move an output, and ``tests/marker.test``
       checks them against the sequencer's own edges in Icarus. The whole deck runs at reltol
       1e-3 with the KLU solver, which cut the profile to 17,631 iterations at the same bucket
       voltages within 0.08 mV. Its convergence record is ``doc/results/convergence_whole.txt``.
       The tt run then took 41.6 CPU-minutes on a machine running other simulations on every
       core, still more than the 30 minutes aimed at.
   * - ``Timestep too small`` at 24.15 us in the whole bench's copy at half the step cap (open)
     - The copy of the whole deck with a 5 ns cap stopped 4.4 ns after the phi3 edge of bin 0,
       where the phi3 level shifter and the conveyors' steering inverters flip. A copy with the
       sparse solver stopped at the same time, and a copy at reltol 1e-4 with the same cap ran past
       it. The deck with its 10 ns cap runs to its end at all five corners. The cause is not found
       yet; the other stops of this kind came from a latch flipping inside one step.
     - Not fixed yet, so the whole bench's convergence record is incomplete (pending).
   * - ngspice crashed when a transient ended exactly on a bin boundary
     - The co-simulation's last event fell on the stop time.
     - Transients stop between bin boundaries.
   * - The trim search misread its first step
     - After four bins the two-stage line had not settled, and the first response was 12 % high,
       so the search kept the wrong bit.
     - The search started in bin 6. It now runs on stage 16 alone and starts in bin 3 (see the
       production trim below).
   * - The differencer's zero-input output read about 0.05 mV high
     - The bench set a 1 TOhm shunt on every node so that the drivers' latches would let the
       operating point solve for every mismatch draw. The shunt itself moved the output by about
       +0.05 mV at the typical corner, and sample 27 still failed.
     - The bench ramps its supplies from zero and starts with ``uic``, so no operating point is
       needed. For the first 3 us a start-up source multiplies the REF divider's own net current
       a hundredfold, because its 22 us time constant would otherwise leave REF drifting by mV a
       bin at the measured bins. All 30 mismatch samples now run, with a mean of 0.047 mV and a
       sigma of 0.066 mV.
   * - ``Timestep too small`` on PHI1D at 0.15 us in the power bench
     - Under trapezoidal integration with KLU, a step cap of 50 or 100 ns stops at the sequencer's
       first output event. A 10 ns cap passes, and so does the 100 ns cap under gear or without
       KLU.
     - The power bench runs with a 10 ns cap, which the sequencer's 12 ns output delay asks for
       anyway. Bin 0 gave the same energy within 0.2 % and the same held power within 0.05 % as
       under gear with the 100 ns cap.
   * - The phi3 window came out 248 or 258 ns at random from bin to bin
     - The 4 MHz clock was made inside the Icarus wrapper, so ngspice learned of each edge only at
       its next time point, up to a whole 10 ns step late. The fat zero's 4 uA integrates through
       the same window, so a packet moved by up to 40 fC, and the tap bench's spread read 12.4 %.
     - The clock is an XSPICE ``d_osc`` on the ngspice side that feeds the co-simulation as an
       input, and the sequencer runs as a Verilator library built by the Makefile, which keeps no
       time of its own and printed no time reversal. The whole bench prints the widest minus the
       narrowest phi3 pulse (``phi3_spread_ns``). The tap spread fell to 1.8 %.
   * - The benches' own tolerances overrode the sign-off's
     - Each macro deck and the trim script set ``reltol=1e-3 abstol=1e-10 chgtol=1e-13`` after the
       sign-off's options, and the later line wins. 100 pA over a 4 us bin is 0.4 pC against a
       0.25 pC full-scale bin, and a 50 ns step cap then moved the tap gain by 13 %.
     - No deck or script sets options, and the sign-off's set serves every bench. Its convergence
       record is in ``doc/results/convergence.txt``.
   * - The co-simulation cut accepted steps short (``XSPICE time is behind vtime``)
     - d_cosim runs the sequencer only after ngspice accepts a step. When that step had passed a
       clock edge that changes an output by more than the co-simulation's 1 ns output delay, it
       set a breakpoint behind the accepted time and forced ngspice back.
     - The co-simulation's output delay is 12 ns, longer than the 10 ns step cap of every bench
       that runs the sequencer, so no accepted step passes an output edge by more than the delay.
       The separate 5 ns digital buffers are gone.
   * - ``Timestep too small`` a few ns after a sequencer output edge, on a node that changed from
       run to run
     - With ngspice's dac_bridge and 1 ns ramps the tap run stopped at reltol 1e-5 where the first
       transfer-gate ramp starts. With a d_to_real and real_to_v pair, which sets no breakpoint,
       the edge marker meant to put a time point at each ramp start (a pulse of zero width) set
       breakpoints only at its first two corners, so a 1.3 V edge fell inside one 10 ns step.
       Newton's guesses then drove the level shifter, the plate line, the transfer-gate lines and
       VGG hundreds of volts away, the transistor model took the log of a negative number, and every
       smaller step restarted from that NaN.
     - Every sequencer output reaches its 2 kOhm through a d_to_real and real_to_v pair, and a
       piecewise-linear marker with corners 1 ns before, at and 1 ns after every possible ramp start
       makes ngspice cross each ramp in steps of about 0.1 ns. In copies of the staircase under
       trapezoidal integration with KLU the runs at ff_hot and ss_cold that had stopped at 60 and
       85 us then ran to their end. A tap sample
       still stopped during the template writes, for the cause in the row on the word-line ramp.
   * - ``Timestep too small`` in the tap bench during the template writes, in sample 4 of 30 at tt
       and in 7 of 150 seeds, each within 8 ns of a word-line rise
     - The word line rose in 20 ns, so each cell flipped 8 ns up the ramp, at about 1.35 V, where
       the solver had grown its step to 0.5 to 1.4 ns. The latch then regenerates within one step.
       Newton's guesses on its two nodes cycled and jumped by kilovolts, through the bit-line pair
       and the cell's steering node, and the kit's PSP model, which has no voltage limiting, took
       the log of a negative number in a neighbouring cell's load pMOS. Every smaller step restarted
       from that NaN. The node that ngspice names (VGG, PHI1D, TG1D) is only the first in its list
       to fail the check. With the array's estimated wire loads added to the bench's lines, 8 of
       41 seeds stopped.
     - The host drives the word and bit lines like a small logic cell, with 1 ns edges through
       2 kOhm (``write_edge`` in the tap case). Each cell then flips 0.65 ns into the ramp, at
       2.1 V, and the ramp's corners hold the solver's steps there to 0.2 ns or less. Over seeds
       31 to 130, where the 20 ns ramp had stopped 5 runs, none stopped, and samples 1 and 2 kept
       their gain to six digits. The staircase, whose ss_cold and ff_hot runs stopped in the same
       way at 5.59 and 8.59 us, now writes with 1 ns edges too, and both corners then ran to their
       end (0.40 % and 0.11 % of full scale). The trim case now writes with 1 ns edges too, and
       the whole and power cases keep 20 ns edges.
   * - The KLU solver failed runs that the sparse solver passes
     - Under trapezoidal integration with KLU the OTA bench found no crossover at any corner and
       its operating point failed at sf_cold, six of thirty tap samples and three staircase corners
       stopped with ``timestep too small``, and ngspice has no noise analysis under KLU. In one
       staircase case at tt the same deck passed the failing point under either gear or the sparse
       solver.
     - The sign-off runs gear with the sparse solver, and only the whole deck adds KLU, under gear.
       The output-noise deck still drops ``klu`` from its copy of the header if the options ever
       carry it.
   * - VALID marked bin 17, whose difference still carried the start-up
     - The first whole packets reach the output in bins 15 and 16, and in the first finished
       whole run bin 17 sat 16 % of full scale off the fitted line while every later bin was within
       0.75 %.
     - VALID stays low for 18 bins, and the whole bench judges its outputs from bin 18.
   * - ``Timestep too small`` on NBC at 29 us in the cte bench at fs_hot, and at a TG1 edge at
       25 us in its copy at a decade tighter reltol
     - The bench made its sequencer lines from repeating pulses, and at some periods ngspice set no
       breakpoint at the end of a pulse's 2 ns edge. At 29.25 us the first step after the phi3 edge
       began was 5 ns long and took the whole edge. Newton's guesses then drove the phi3 level
       shifter to 7 V and P3 to 28 V, then the fat zero's output and, after it, NBC to hundreds of
       volts, until the kit's PSP model returned NaN and every smaller step restarted from it. The
       reltol 1e-5 copy took a 2.6 ns step over the TG1 edge at 24.875 us; the smaller steps
       restarted from its guesses, and those in the latch of the VGG level shifter swung between
       two states without end. A reworked bench with the bias block only moved the stop.
     - Every sequencer line of the cte bench is written out as PWL corners, each of which ngspice
       keeps as a breakpoint. The bench, with its bias sources as before, then ran to its end at
       all five corners and in both convergence copies.
   * - The conveyor's phase margin was read on a light column and never at zero column current
     - Each bench carried its own column load (25 fF in the array, 100 fF in the short line and the
       staircase, 150 fF in the conveyor bench, 200 fF in memory and cte), and the conveyor bench
       stepped only 10 nA and 1 uA. With the bleed alone the cascode's pole at COL sits lowest.
     - One ``column_wire`` cell of 0.26 pF, the longest run of 1.3 mm at 0.2 fF/um, serves the
       conveyor, staircase and tap benches, and the conveyor bench adds the zero-current case. The
       worst margin is 49.6 degrees, at ff_hot with no column current. The memory bench with it in
       the array and with compliant bias sources stopped at sf_cold under gear, so the array, memory
       and cte keep their earlier loads for now (pending).
   * - The staircase's smallest step read 93.0 to 94.8 % of the 1 uA gain
     - Each input pin sits at the channel unit's VGS, and the benches' 100 MOhm source took the
       change in VGS over R: 0.34 nA (3.6 %) of the 9.3 nA step at tt. The transfer from A16 to
       OB and the loaded conveyor take a further 1 to 3 %.
     - The pin table asks for at least 1 GOhm, and the whole, power, staircase, tap and trim
       benches drive their inputs from it (the conveyor and memory benches keep 100 MOhm). The step
       then read 97.2 % at ff_hot, the lowest corner before (``signoff sim``, staircase).
   * - The zero-bin residual of the whole bench missed 40 dB at tt, ss_cold and fs_hot
     - Two causes, found in a copy of the whole deck at tt and ss_cold that wrote every bucket,
       REF, VSH and the bias lines. At ss_cold REF was still rising from power-up by 0.46 mV a bin
       at bin 18: its divider legs of 0.82 MOhm and the 20 pF give a time constant of about 14 us
       there, and the differencer turns a moving REF into (C1/C2) times its step. At every corner
       each plate edge kicks VSH by about 33 mV, and VSH recovers with a time constant of about
       2.8 us through the lift diode of the shield bias. At rest every shield is in triode, so its
       channel couples its bucket to VSH, and OB follows VSH at 2.2 %. OB still rises by about
       0.1 mV a tick at the end of the bin, and the reset (ticks 0 to 1) and the host's sample (end
       of the bin) read it at different points, which leaves about +0.63 mV at tt in every zero bin.
     - REF's legs are halved (4 uA, about 4 us at tt), and bin 18 at ss_cold came down from
       1.15 to 0.23 mV (``signoff sim`` of the whole bench). Three mends of VSH were tried in
       copies of the whole deck and none is in the design: a 30 pF capacitor from VSH to VDD, to
       cut the kick and its slope at the sample, stopped the tt run with ``timestep too small`` at
       a phi3 fall (84.15 us); one to VGG stopped at power-up (0.15 us); and a pMOS follower in weak
       inversion driving VSH from a quiet copy of its level (4 uA more) read -0.13 mV in bin 18 at
       tt, kept cte at 99.61 to 99.78 % at the five corners and power at 316 uW, but stopped at
       131.16 us, 14 ns after RST fell in bin 27. The whole deck's time-step stops at sequencer
       edges have to be mended at their cause first (pending).
   * - The boosted empty bucket comes within 0.2 V of VDD
     - Every bucket rests near VR (about 1.55 V at ss_cold) and its plate lifts it by about half
       the supply, so the empty bucket reaches 2.99 V at ss_cold and 3.45 V at ff_hot in the cte
       bench. At rest with the largest packet a bucket sits 0.28 to 0.38 V above VSS, so the span
       of boost plus largest packet (about 2.64 V at ss_cold) is already wider than the 2.6 V that
       a 3.0 V supply leaves inside 0.2 V at each rail, and VR can't simply move down.
     - Not mended yet (pending). A smaller boost must still exceed the largest packet by the
       shield's headroom, so the bucket capacitance, the fat zero and VGG have to be budgeted
       again together.
   * - Mismatch sample 15 of the differencer bench stopped with ``timestep too small`` at 4.26 us
     - Not traced yet. The stop comes during the bench's power-up, on the OTA's bias line, after
       the OTA's nMOS line was given its own diode fed from PBO. The bench feeds PBO from an ideal
       1 uA source, which the macro benches replaced with a compliant source after the same kind
       of stop on their bias lines.
     - Not mended yet. The sample stays in the mismatch record as failed.

Production trim
---------------

Failures met while the trim bench was brought from about 15 CPU-minutes a point towards 3.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The trim sweep took about 15 CPU-minutes a point and was kept out of CI
     - The search ran on the two-stage line with eight channels, started in bin 6 because the line
       had not settled before, and used every other bin, so the search took 16 bins and the check
       8. Every bin costs about 2,200 time points at the sequencer's edges, most of them where the
       level shifters and the differencer's switch controls flip.
     - The path has stage 16 alone, which settles in three bins. The search takes a decision in
       every bin and removes the bin's polarity (1 uA in the odd bins, 0.1 uA in the even ones), so
       it takes 8 bins and the check 4. One channel and its cell stand for the eight, and the step
       cap is 20 ns. A point now takes about 132,000 solver iterations, which took 151 to 247
       CPU-seconds with the machine's other cores busy, so the aim of 180 is not yet met at every
       point (pending).
   * - The response rose from bin to bin with REF
     - The REF divider's time constant was about 10 us before its legs were halved, and six bins after the line clear REF
       still rose by about 4 mV a bin. OUT - REF takes REF's movement in at about C1 over C2, because
       the summing node follows REF while C1's other plate is held by the follower.
     - Until 3 us a bench source pulls REF to a copy of its divider, so REF starts at the divider's
       own level, as on a part that has been powered for a while.
   * - One channel and one cell with a multiplier of 8 read a response 1.8 % high
     - The kit's device subcircuits take ``m`` as a parameter of their own, and the channel's
       cascode already has ``m=8``, so an instance multiplier on the channel and the cell did not
       scale every device alike. The cause inside ngspice was not traced further.
     - A voltage source holds the single cell's drain at COL and a current-controlled source copies
       its current eight times into COL, so the copy carries the cell's junction current too. At tt
       the responses matched those of eight channels to six digits.
   * - Each point of a corner searched the same code again
     - The search runs at 27 C and 3.3 V whatever the point, and the sign-off runs the command once
       for each of a corner's four points.
     - The first point of a corner to start searches and leaves its code, with the text it was
       found from, beside its run folder. The corner's other points wait for that code and run
       their checks; a failed or vanished search fails them, and a store found from other inputs
       is not used (``tests/trim.test``). A ``signoff sim`` run of the four tt points gave the codes and gain
       errors of the earlier runs.

Start-up and settling after a large output
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The 1 ms bin after a +1 V output read 8.3 to 9.9 mV low at the five corners (``ref_settling``)
     - In tick 0 RST closes OUT, still 1 V above REF, onto the summing node, which jumps by about
       0.5 V and, through C1, drives the plate and the follower's output up by about 0.3 V. The
       OTA slews back and kicks its bias lines, PBO by about 13 mV and NBO by about 20 mV, and the
       follower's current source sat on PBO. PBO takes about 0.5 us to settle, and the follower's
       output moves with it, so the plate still rises by 3.3 mV between the end of RST and the end
       of SMP, and C1 puts that onto C2. REF is back within 0.05 mV when C2's plate leaves it. After
       outputs of +134 and -134 mV, where the OTA does not slew, the error was only 0.002 and
       0.024 mV (tt).
     - The bias block gives the follower's source a pMOS line of its own (PBF), a second 1 uA copy
       of the IBO gate line, and the OTA's sinks an nMOS diode of their own (NBO), fed from PBO. The
       OTA's kicks then stay on PBO and NBO, and the IBO reference moves by about 0.01 mV (a probed
       copy of the deck at tt). With the follower's line alone, copied from the NBO that the sinks
       kick, the error was still 7.3 mV at tt. The two lines add 2 uA from VDD (6.6 uW at 3.3 V).
       Length modulation in the two mirrors leaves NBO 8.5 mV above the IBO diode at tt, so the
       sinks carry about 10 % more than before, and the OTA and differencer-offset testbenches now
       copy NBO from PBO in the same way. A sink diode 10 % wider, which puts NBO back at the IBO
       level, gave 0.15 to 0.24 mV and a 16 mV output in both copies at fs_hot, so the diode was
       kept at 2 um. The 1 ms bin now reads 0.050 (tt), 0.019 (ss_cold), 0.099 (ff_hot), 0.154
       (sf_cold) and -0.093 mV (fs_hot) off the zero copy, in ``signoff sim`` runs of the schematic.
   * - The first valid bin after a 10 ms reset carried 0.34 to 3.7 mV of the start-up at four
       corners (``long_reset``)
     - Not found yet. At the release the buckets sit at 42 to 76 mV, and the clear fills them.
       Bin 17, under VALID low, reads 92 to 191 mV, against 21 mV (tt) and 29 mV (ss_cold) when the
       same deck starts as the macro benches do, with RST_N released 2 us after the supply ramp and
       the bias lines, VSH and REF still far from their levels. Bin 18 keeps 0.3 to 2 % of bin 17,
       and bins 19 and 20 are within 0.27 mV of the steady level. The excess is in the packets,
       because the differencer alone errs by only 0.026 mV after a +191 mV output at fs_hot.
     - Not fixed yet (pending). One more warm-up bin would leave bins 19 to 21 within 0.27 mV of the
       steady level at every corner in these runs, but at sf_cold and ff_hot that is close to the
       0.3 mV budget, and the cause should be found first.

Crossed corners
---------------

Failures met in the short benches at the crossed corners of ``tests/crossed.toml``
(``make crossed``), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - ``Timestep too small`` on PBC at 14.83 us in the memory bench at ff_low and ff_cold, which
       the bench printed as 64 bit errors
     - The word and bit lines were tanh edges of 10 ns. Both runs stopped 0.5 ns before the middle
       of the even rows' word-line rise in the second write. This is the stop of the tap bench's
       writes on 20 ns ramps, where a latch flipped inside one solver step, though the flip was not
       probed here. The bench then read the columns after
       ``linearize``, which fills the whole requested span even after an aborted run, so its check
       on the number of points passed, and the 64 ones of the slots after the stop counted as
       errors.
     - The host drives the word and bit lines with 1 ns PWL edges through 2 kOhm, as in the tap
       and staircase cases. Both corners then ran to their end with no bit error, and so did the
       five locked corners. The smallest 1 read 114.0 nA (ff_hot) at the locked corners and
       112.0 nA (ff_cold) at the crossed ones, against a threshold of 62.5 nA. The bench prints
       its figures only when the run's own last time point reaches the stop time, and a copy with
       the old edges at ff_low then printed none.
