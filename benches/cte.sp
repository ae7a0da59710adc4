Charge transfer of four line stages

* The phase lines come from phase_drivers. The extra phi3 lines of the large
* packet sources are bench pulses with 10 ns edges through 100 Ohm.
* The buckets start at 0.5 V (.ic), the power-up level, and the 20 us clear fills them.
* The largest packet comes from an extra fat zero source on its own phi3 line,
* held through ticks 3.05 to 6.95 (while the bucket is boosted) at A1 (far) or
* A4 (near). It adds 3.96 pC, so with the fat zero the packet is about 5 pC.
* Bins start at 20 us and are read at tick 12.5. The base packet is read in bin 6.
* The small increments are 1 uA column steps, on column 1 in bin 6 (read in bin 9)
* and on column 4 in bin 11. The large ones are at A4 and at A1 in bin 12 (read in
* bins 12 and 15). A small packet never shares a phase with a large one, and each
* read packet is at least two bins behind another increment of its size.

* supplies
Vdd VDD 0 {vdd}

.include circuits/phase_drivers.sp

* bias lines from 1 uA references
Ibc VDD NBC 1u
XMnbc NBC NBC 0 0 sg13_hv_nmos w=2u l=2u
Ipc PBC 0 1u
XMpbc PBC PBC VDD VDD sg13_hv_pmos w=4u l=2u

* VGG pin and its on-chip decoupling
Vvgg VGGPIN 0 2.4
Rvgg VGGPIN VGG 10k
XCvgg VGG 0 cap_cmim w=115u l=115u

* shield gate bias
Xshield VDD 0 VGG NBC PBC VSH shield_bias

* sequencer outputs, VDDD pulses with 2 ns edges through 1 kOhm
* TG1D and TG2D are also high through the 20 us line clear.
Vddd VDDD 0 {vddd}
Vclear CLEAR 0 pwl(0 {vddd} 20u {vddd} 20.002u 0)
Vphi1 PHI1S 0 pulse(0 {vddd} 20.75u 2n 2n 998n 4u)
Rphi1 PHI1S PHI1D 1k
Vphi2 PHI2S 0 pulse(0 {vddd} 22u 2n 2n 748n 4u)
Rphi2 PHI2S PHI2D 1k
Vphi3 PHI3S 0 pulse(0 {vddd} 21.25u 2n 2n 248n 4u)
Rphi3 PHI3S PHI3D 1k
Vtg1 TG1P 0 pulse(0 {vddd} 20.875u 2n 2n 748n 4u)
Btg1 TG1S 0 v=max(v(TG1P), v(CLEAR))
Rtg1 TG1S TG1D 1k
Vtg2 TG2P 0 pulse(0 {vddd} 22.125u 2n 2n 498n 4u)
Btg2 TG2S 0 v=max(v(TG2P), v(CLEAR))
Rtg2 TG2S TG2D 1k
Rrst RSTD 0 1k
Rrstr RSTRD 0 1k
Rsmp SMPD 0 1k

* phase drivers
Xdrivers PHI1D PHI2D PHI3D RSTD RSTRD SMPD TG1D TG2D P1 P2 T1 T2 P3 P3B RST RSTB RSTR RSTRB SMP SMPB VDDD VGG VDD 0 phase_drivers

* extra phi3 lines for the largest packet, bin 12
Vxfar XFARS 0 pwl(0 0 68.7575u 0 68.7675u {vdd} 69.7325u {vdd} 69.7425u 0)
Rxfar XFARS XFAR 100
Vxfarb XFARBS 0 pwl(0 {vdd} 68.7575u {vdd} 68.7675u 0 69.7325u 0 69.7425u {vdd})
Rxfarb XFARBS XFARB 100
Vxnear XNEARS 0 pwl(0 0 68.7575u 0 68.7675u {vdd} 69.7325u {vdd} 69.7425u 0)
Rxnear XNEARS XNEAR 100
Vxnearb XNEARBS 0 pwl(0 {vdd} 68.7575u {vdd} 68.7675u 0 69.7325u 0 69.7425u {vdd})
Rxnearb XNEARBS XNEARB 100

* column currents, stepped at the end of tick 5
Icol1 COL1 0 pwl(0 0 41.5u 0 41.51u 1u 45.5u 1u 45.51u 0)
Icol2 COL2 0 0
Icol3 COL3 0 0
Icol4 COL4 0 pwl(0 0 61.5u 0 61.51u 1u 65.5u 1u 65.51u 0)

* source impedance and column wire
Rsrc1 COL1 0 100Meg
Rsrc2 COL2 0 100Meg
Rsrc3 COL3 0 100Meg
Rsrc4 COL4 0 100Meg
XCcol1 COL1 0 cparasitic c=0.2p
XCcol2 COL2 0 cparasitic c=0.2p
XCcol3 COL3 0 cparasitic c=0.2p
XCcol4 COL4 0 cparasitic c=0.2p

* conveyors and the fat zero
Xconveyor1 COL1 A1 P3 P3B NBC PBC VDD 0 conveyor
Xconveyor2 COL2 A2 P3 P3B NBC PBC VDD 0 conveyor
Xconveyor3 COL3 A3 P3 P3B NBC PBC VDD 0 conveyor
Xconveyor4 COL4 A4 P3 P3B NBC PBC VDD 0 conveyor
Xfatzero A1 P3 P3B NBC PBC VDD 0 fatzero

* largest packet sources
Xfar A1 XFAR XFARB NBC PBC VDD 0 fatzero
Xnear A4 XNEAR XNEARB NBC PBC VDD 0 fatzero

* four stages and the output bucket, B1 tied as in the line
Xstage1 VDD A1 B2 P1 0 T1 T2 VSH 0 bbd_stage
Xstage2 B2 A2 B3 P1 P2 T1 T2 VSH 0 bbd_stage
Xstage3 B3 A3 B4 P1 P2 T1 T2 VSH 0 bbd_stage
Xstage4 B4 A4 OB P1 P2 T1 T2 VSH 0 bbd_stage
Xout OB P2 T1 VSH VDD 0 bbd_out

.ic v(A1)=0.5 v(B2)=0.5 v(A2)=0.5 v(B3)=0.5 v(A3)=0.5 v(B4)=0.5 v(A4)=0.5 v(OB)=0.5
.save v(A1) v(B2) v(A2) v(B3) v(A3) v(B4) v(A4) v(OB)

.control
echo "cte: clear, 6 settling bins, then the increments to bin 15"
tran 10n 83.5u 0 50n

* read OB at rest
let small_base = 0
let small_far = 0
let small_near = 0
let large_base = 0
let large_far = 0
let large_near = 0
meas tran small_base find v(OB) at=47.125u
meas tran small_far find v(OB) at=59.125u
meas tran small_near find v(OB) at=67.125u
meas tran large_base find v(OB) at=47.125u
meas tran large_far find v(OB) at=83.125u
meas tran large_near find v(OB) at=71.125u

* find the extremes over every bucket
let lows = vector(8)
let highs = vector(8)
let lows[0] = vecmin(v(A1))
let lows[1] = vecmin(v(B2))
let lows[2] = vecmin(v(A2))
let lows[3] = vecmin(v(B3))
let lows[4] = vecmin(v(A3))
let lows[5] = vecmin(v(B4))
let lows[6] = vecmin(v(A4))
let lows[7] = vecmin(v(OB))
let highs[0] = vecmax(v(A1))
let highs[1] = vecmax(v(B2))
let highs[2] = vecmax(v(A2))
let highs[3] = vecmax(v(B3))
let highs[4] = vecmax(v(A3))
let highs[5] = vecmax(v(B4))
let highs[6] = vecmax(v(A4))
let highs[7] = vecmax(v(OB))
let bucket_min = vecmin(lows)
let bucket_max = vecmax(highs)

* write the levels only if every read ran
if (small_base > 0) & (small_far > 0) & (small_near > 0) & (large_base > 0) & (large_far > 0) & (large_near > 0)
  echo "small_base $&small_base" > cte.dat
  echo "small_far $&small_far" >> cte.dat
  echo "small_near $&small_near" >> cte.dat
  echo "large_base $&large_base" >> cte.dat
  echo "large_far $&large_far" >> cte.dat
  echo "large_near $&large_near" >> cte.dat
  echo "stages 3" >> cte.dat
  echo "small_base_v = $&small_base"
  echo "small_far_v = $&small_far"
  echo "small_near_v = $&small_near"
  echo "large_base_v = $&large_base"
  echo "large_far_v = $&large_far"
  echo "large_near_v = $&large_near"
end
echo "bucket_min_v = $&bucket_min"
echo "bucket_max_v = $&bucket_max"
.endc
.end
