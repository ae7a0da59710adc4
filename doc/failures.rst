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
     - The benches stay on the default sparse solver.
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
   * - Whole-macro benches take over an hour of CPU a run (open)
     - Every output edge of the sequencer costs about 130 time points through the shifters,
       drivers and plate loads, and each point evaluates about 1,830 PSP devices. The
       co-simulation also holds the largest step at 10 ns. A four-stage bench at 324 devices
       needs about 40 CPU-seconds a test bin.
     - XSPICE's trtol cut is overridden (``set xtrtol=7``) and the macro benches run with looser
       Newton tolerances, which halved the time. It is still too slow for CI, so ``whole``,
       ``residual``, ``power``, ``staircase`` (over 45 minutes at the typical corner) and the trim
       sweep run only when asked (``make sim``, ``make macro``, ``make staircase``, ``make trim``)
       and their rows stay pending.
   * - ngspice crashed when a transient ended exactly on a bin boundary
     - The co-simulation's last event fell on the stop time.
     - Transients stop between bin boundaries.
   * - The trim search misread its first step
     - After four bins the two-stage line had not settled, and the first response was 12 % high,
       so the search kept the wrong bit.
     - The search starts in bin 6.
