hound-correlator power at full scale with every bit set
.include circuits/template_array.sp
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include circuits/hound_correlator.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/power_stimulus.inc
.include benches/include/macro_pins.inc

.control
shell ln -sf $ROOT/build/rtl/sequencer.so sequencer.so
save v(vdd) v(vddd) v(vgg_source) v(ibc) v(ibo) i(vvdd) i(vvddd) i(vvgg) v(out)
+ v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8)
+ v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14) v(xdut.a15) v(xdut.a16)
+ v(xdut.xline.b2) v(xdut.xline.b3) v(xdut.xline.b4) v(xdut.xline.b5) v(xdut.xline.b6) v(xdut.xline.b7) v(xdut.xline.b8) v(xdut.xline.b9)
+ v(xdut.xline.b10) v(xdut.xline.b11) v(xdut.xline.b12) v(xdut.xline.b13) v(xdut.xline.b14) v(xdut.xline.b15) v(xdut.xline.b16) v(xdut.ob)
+ v(iin1) v(iin2) v(iin3) v(iin4) v(iin5) v(iin6) v(iin7) v(iin8)
+ v(xdut.col1) v(xdut.col2) v(xdut.col3) v(xdut.col4) v(xdut.col5) v(xdut.col6) v(xdut.col7) v(xdut.col8)
+ v(xdut.col9) v(xdut.col10) v(xdut.col11) v(xdut.col12) v(xdut.col13) v(xdut.col14) v(xdut.col15) v(xdut.col16)

* Run the line clear and bin 0
* In bin 0 every conveyor already integrates its full-scale column into its bucket, and the
* differencer resets, samples and holds as in any later bin. The run leaves out the deeper packets
* and the full packet in the output bucket, which take 16 bins to form. By bin 16 they raise the
* bin's energy by 12 %, so testbin_uw reads about 45 uW low, but they move avg_uw by under 0.2 uW.
* Each further bin costs about 1.5 CPU minutes.
* Keep the step cap at 10 ns. With the sign-off's trapezoidal integration and KLU, a 50 or 100 ns
* cap stops with 'timestep too small' on PHI1D at the sequencer's first output event.
tran 10n 26.7u 0 10n uic

* Supply and bias-pin power
let supply = -v(vdd)*i(vvdd) - v(vddd)*i(vvddd) - v(vgg_source)*i(vvgg) + (v(ibc) + v(ibo))*1u

* Integrate bin 0 and its held ticks 13 to 15
meas tran bin_energy integ supply from=22.63u to=26.63u
meas tran hold_power avg supply from=25.88u to=26.63u
echo "bin_energy_j $&bin_energy" > power.dat
echo "hold_power_w $&hold_power" >> power.dat

* Node extremes after the line clear
linearize v(out) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8) v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14) v(xdut.a15) v(xdut.a16) v(xdut.xline.b2) v(xdut.xline.b3) v(xdut.xline.b4) v(xdut.xline.b5) v(xdut.xline.b6) v(xdut.xline.b7) v(xdut.xline.b8) v(xdut.xline.b9) v(xdut.xline.b10) v(xdut.xline.b11) v(xdut.xline.b12) v(xdut.xline.b13) v(xdut.xline.b14) v(xdut.xline.b15) v(xdut.xline.b16) v(xdut.ob) v(iin1) v(iin2) v(iin3) v(iin4) v(iin5) v(iin6) v(iin7) v(iin8) v(xdut.col1) v(xdut.col2) v(xdut.col3) v(xdut.col4) v(xdut.col5) v(xdut.col6) v(xdut.col7) v(xdut.col8) v(xdut.col9) v(xdut.col10) v(xdut.col11) v(xdut.col12) v(xdut.col13) v(xdut.col14) v(xdut.col15) v(xdut.col16)
let tstep = 10n
let first_bin = 22.63u
let settled = floor(first_bin / tstep)
let last = length(time) - 1
let bucket_min = 10
let bucket_max = -10
foreach node xdut.a1 xdut.a2 xdut.a3 xdut.a4 xdut.a5 xdut.a6 xdut.a7 xdut.a8 xdut.a9 xdut.a10 xdut.a11 xdut.a12 xdut.a13 xdut.a14 xdut.a15 xdut.a16 xdut.xline.b2 xdut.xline.b3 xdut.xline.b4 xdut.xline.b5 xdut.xline.b6 xdut.xline.b7 xdut.xline.b8 xdut.xline.b9 xdut.xline.b10 xdut.xline.b11 xdut.xline.b12 xdut.xline.b13 xdut.xline.b14 xdut.xline.b15 xdut.xline.b16 xdut.ob
  let low = vecmin(v($node)[settled,last])
  let high = vecmax(v($node)[settled,last])
  if low < bucket_min
    let bucket_min = low
  end
  if high > bucket_max
    let bucket_max = high
  end
end
let iin_max = -10
foreach node iin1 iin2 iin3 iin4 iin5 iin6 iin7 iin8
  let high = vecmax(v($node)[settled,last])
  if high > iin_max
    let iin_max = high
  end
end
let col_min = 10
let col_max = -10
foreach node xdut.col1 xdut.col2 xdut.col3 xdut.col4 xdut.col5 xdut.col6 xdut.col7 xdut.col8 xdut.col9 xdut.col10 xdut.col11 xdut.col12 xdut.col13 xdut.col14 xdut.col15 xdut.col16
  let low = vecmin(v($node)[settled,last])
  let high = vecmax(v($node)[settled,last])
  if low < col_min
    let col_min = low
  end
  if high > col_max
    let col_max = high
  end
end
echo "bucket_min_v = $&bucket_min"
echo "bucket_max_v = $&bucket_max"
echo "iin_max_v = $&iin_max"
echo "col_min_v = $&col_min"
echo "col_max_v = $&col_max"
let out_low = vecmin(v(out)[settled,last])
let out_high = vecmax(v(out)[settled,last])
echo "out_min_v = $&out_low"
echo "out_max_v = $&out_high"
rusage time
.endc
.end
