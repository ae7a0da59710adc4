Charge transfer of four line stages
* Tighter relative tolerance for the small increment's 0.4 mV
* At the sign-off's reltol of 1e-4 the cte figure read about 0.07 % high. Convergence record:
* doc/results/convergence.txt, cte (make convergence-line).
.option reltol=1e-5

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

* sequencer outputs, VDDD levels with 2 ns edges through 1 kOhm, one bin every 4 us
* TG1D and TG2D are also high through the 20 us line clear.
* Write every edge out as PWL corners. ngspice's repeating pulse set no breakpoint at the
* end of some of its edges, so one step took a whole edge, and Newton's guesses ran the
* phi3 driver, the fat-zero output and NBC to where the transistor model returned NaN.
Vddd VDDD 0 {vddd}
Vclear CLEAR 0 pwl(0 {vddd} 20u {vddd} 20.002u 0)
Vphi1 PHI1S 0 pwl(0 0
+ 20.75u 0 20.752u {vddd} 21.75u {vddd} 21.752u 0
+ 24.75u 0 24.752u {vddd} 25.75u {vddd} 25.752u 0
+ 28.75u 0 28.752u {vddd} 29.75u {vddd} 29.752u 0
+ 32.75u 0 32.752u {vddd} 33.75u {vddd} 33.752u 0
+ 36.75u 0 36.752u {vddd} 37.75u {vddd} 37.752u 0
+ 40.75u 0 40.752u {vddd} 41.75u {vddd} 41.752u 0
+ 44.75u 0 44.752u {vddd} 45.75u {vddd} 45.752u 0
+ 48.75u 0 48.752u {vddd} 49.75u {vddd} 49.752u 0
+ 52.75u 0 52.752u {vddd} 53.75u {vddd} 53.752u 0
+ 56.75u 0 56.752u {vddd} 57.75u {vddd} 57.752u 0
+ 60.75u 0 60.752u {vddd} 61.75u {vddd} 61.752u 0
+ 64.75u 0 64.752u {vddd} 65.75u {vddd} 65.752u 0
+ 68.75u 0 68.752u {vddd} 69.75u {vddd} 69.752u 0
+ 72.75u 0 72.752u {vddd} 73.75u {vddd} 73.752u 0
+ 76.75u 0 76.752u {vddd} 77.75u {vddd} 77.752u 0
+ 80.75u 0 80.752u {vddd} 81.75u {vddd} 81.752u 0)
Rphi1 PHI1S PHI1D 1k
Vphi2 PHI2S 0 pwl(0 0
+ 22u 0 22.002u {vddd} 22.75u {vddd} 22.752u 0
+ 26u 0 26.002u {vddd} 26.75u {vddd} 26.752u 0
+ 30u 0 30.002u {vddd} 30.75u {vddd} 30.752u 0
+ 34u 0 34.002u {vddd} 34.75u {vddd} 34.752u 0
+ 38u 0 38.002u {vddd} 38.75u {vddd} 38.752u 0
+ 42u 0 42.002u {vddd} 42.75u {vddd} 42.752u 0
+ 46u 0 46.002u {vddd} 46.75u {vddd} 46.752u 0
+ 50u 0 50.002u {vddd} 50.75u {vddd} 50.752u 0
+ 54u 0 54.002u {vddd} 54.75u {vddd} 54.752u 0
+ 58u 0 58.002u {vddd} 58.75u {vddd} 58.752u 0
+ 62u 0 62.002u {vddd} 62.75u {vddd} 62.752u 0
+ 66u 0 66.002u {vddd} 66.75u {vddd} 66.752u 0
+ 70u 0 70.002u {vddd} 70.75u {vddd} 70.752u 0
+ 74u 0 74.002u {vddd} 74.75u {vddd} 74.752u 0
+ 78u 0 78.002u {vddd} 78.75u {vddd} 78.752u 0
+ 82u 0 82.002u {vddd} 82.75u {vddd} 82.752u 0)
Rphi2 PHI2S PHI2D 1k
Vphi3 PHI3S 0 pwl(0 0
+ 21.25u 0 21.252u {vddd} 21.5u {vddd} 21.502u 0
+ 25.25u 0 25.252u {vddd} 25.5u {vddd} 25.502u 0
+ 29.25u 0 29.252u {vddd} 29.5u {vddd} 29.502u 0
+ 33.25u 0 33.252u {vddd} 33.5u {vddd} 33.502u 0
+ 37.25u 0 37.252u {vddd} 37.5u {vddd} 37.502u 0
+ 41.25u 0 41.252u {vddd} 41.5u {vddd} 41.502u 0
+ 45.25u 0 45.252u {vddd} 45.5u {vddd} 45.502u 0
+ 49.25u 0 49.252u {vddd} 49.5u {vddd} 49.502u 0
+ 53.25u 0 53.252u {vddd} 53.5u {vddd} 53.502u 0
+ 57.25u 0 57.252u {vddd} 57.5u {vddd} 57.502u 0
+ 61.25u 0 61.252u {vddd} 61.5u {vddd} 61.502u 0
+ 65.25u 0 65.252u {vddd} 65.5u {vddd} 65.502u 0
+ 69.25u 0 69.252u {vddd} 69.5u {vddd} 69.502u 0
+ 73.25u 0 73.252u {vddd} 73.5u {vddd} 73.502u 0
+ 77.25u 0 77.252u {vddd} 77.5u {vddd} 77.502u 0
+ 81.25u 0 81.252u {vddd} 81.5u {vddd} 81.502u 0)
Rphi3 PHI3S PHI3D 1k
Vtg1 TG1P 0 pwl(0 0
+ 20.875u 0 20.877u {vddd} 21.625u {vddd} 21.627u 0
+ 24.875u 0 24.877u {vddd} 25.625u {vddd} 25.627u 0
+ 28.875u 0 28.877u {vddd} 29.625u {vddd} 29.627u 0
+ 32.875u 0 32.877u {vddd} 33.625u {vddd} 33.627u 0
+ 36.875u 0 36.877u {vddd} 37.625u {vddd} 37.627u 0
+ 40.875u 0 40.877u {vddd} 41.625u {vddd} 41.627u 0
+ 44.875u 0 44.877u {vddd} 45.625u {vddd} 45.627u 0
+ 48.875u 0 48.877u {vddd} 49.625u {vddd} 49.627u 0
+ 52.875u 0 52.877u {vddd} 53.625u {vddd} 53.627u 0
+ 56.875u 0 56.877u {vddd} 57.625u {vddd} 57.627u 0
+ 60.875u 0 60.877u {vddd} 61.625u {vddd} 61.627u 0
+ 64.875u 0 64.877u {vddd} 65.625u {vddd} 65.627u 0
+ 68.875u 0 68.877u {vddd} 69.625u {vddd} 69.627u 0
+ 72.875u 0 72.877u {vddd} 73.625u {vddd} 73.627u 0
+ 76.875u 0 76.877u {vddd} 77.625u {vddd} 77.627u 0
+ 80.875u 0 80.877u {vddd} 81.625u {vddd} 81.627u 0)
Btg1 TG1S 0 v=max(v(TG1P), v(CLEAR))
Rtg1 TG1S TG1D 1k
Vtg2 TG2P 0 pwl(0 0
+ 22.125u 0 22.127u {vddd} 22.625u {vddd} 22.627u 0
+ 26.125u 0 26.127u {vddd} 26.625u {vddd} 26.627u 0
+ 30.125u 0 30.127u {vddd} 30.625u {vddd} 30.627u 0
+ 34.125u 0 34.127u {vddd} 34.625u {vddd} 34.627u 0
+ 38.125u 0 38.127u {vddd} 38.625u {vddd} 38.627u 0
+ 42.125u 0 42.127u {vddd} 42.625u {vddd} 42.627u 0
+ 46.125u 0 46.127u {vddd} 46.625u {vddd} 46.627u 0
+ 50.125u 0 50.127u {vddd} 50.625u {vddd} 50.627u 0
+ 54.125u 0 54.127u {vddd} 54.625u {vddd} 54.627u 0
+ 58.125u 0 58.127u {vddd} 58.625u {vddd} 58.627u 0
+ 62.125u 0 62.127u {vddd} 62.625u {vddd} 62.627u 0
+ 66.125u 0 66.127u {vddd} 66.625u {vddd} 66.627u 0
+ 70.125u 0 70.127u {vddd} 70.625u {vddd} 70.627u 0
+ 74.125u 0 74.127u {vddd} 74.625u {vddd} 74.627u 0
+ 78.125u 0 78.127u {vddd} 78.625u {vddd} 78.627u 0
+ 82.125u 0 82.127u {vddd} 82.625u {vddd} 82.627u 0)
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
.save v(A1) v(B2) v(A2) v(B3) v(A3) v(B4) v(A4) v(OB) v(VDD)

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
let supply = v(VDD)[length(time) - 1]

* write the levels only if every read ran
if (small_base > 0) & (small_far > 0) & (small_near > 0) & (large_base > 0) & (large_far > 0) & (large_near > 0)
  echo "small_base $&small_base" > cte.dat
  echo "small_far $&small_far" >> cte.dat
  echo "small_near $&small_near" >> cte.dat
  echo "large_base $&large_base" >> cte.dat
  echo "large_far $&large_far" >> cte.dat
  echo "large_near $&large_near" >> cte.dat
  echo "stages 3" >> cte.dat
  echo "bucket_min $&bucket_min" >> cte.dat
  echo "bucket_max $&bucket_max" >> cte.dat
  echo "supply $&supply" >> cte.dat
  echo "small_base_v = $&small_base"
  echo "small_far_v = $&small_far"
  echo "small_near_v = $&small_near"
  echo "large_base_v = $&large_base"
  echo "large_far_v = $&large_far"
  echo "large_near_v = $&large_near"
end
echo "bucket_min_v = $&bucket_min"
echo "bucket_max_v = $&bucket_max"
rusage time
.endc
.end
