hound-correlator whole macro at one corner
* Looser relative tolerance and the KLU solver, for run time
* Convergence record: doc/results/convergence_whole.txt (make convergence-whole). At the
* sign-off's reltol of 1e-4 the run takes about twice as long.
.option reltol=1e-3 klu
.include circuits/template_array.sp
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include circuits/hound_correlator.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/whole_stimulus.inc

.include benches/include/macro_pins.inc

.control
shell ln -sf $ROOT/build/rtl/sequencer.so sequencer.so
save v(out) v(ref) v(valid) v(vdd) v(vddd) v(phi3d) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8) v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14) v(xdut.a15) v(xdut.a16) v(xdut.xline.b2) v(xdut.xline.b3) v(xdut.xline.b4) v(xdut.xline.b5) v(xdut.xline.b6) v(xdut.xline.b7) v(xdut.xline.b8) v(xdut.xline.b9) v(xdut.xline.b10) v(xdut.xline.b11) v(xdut.xline.b12) v(xdut.xline.b13) v(xdut.xline.b14) v(xdut.xline.b15) v(xdut.xline.b16) v(xdut.ob) v(iin1) v(iin2) v(iin3) v(iin4) v(iin5) v(iin6) v(iin7) v(iin8) v(xdut.col1) v(xdut.col2) v(xdut.col3) v(xdut.col4) v(xdut.col5) v(xdut.col6) v(xdut.col7) v(xdut.col8) v(xdut.col9) v(xdut.col10) v(xdut.col11) v(xdut.col12) v(xdut.col13) v(xdut.col14) v(xdut.col15) v(xdut.col16)
tran 10n 182.7u uic
let supply = v(vdd)[length(time) - 1]
echo "supply_v = $&supply"

* Record every phi3 pulse where the sequencer hands it to the macro
let half = 0.5 * v(vddd)[length(time) - 1]
echo "# pulse width_s" > phi3.dat
let pulse = 1
while pulse <= 40
  let phi3_rise = -1
  let phi3_fall = -2
  meas tran phi3_rise when v(phi3d)=$&half rise=$&pulse
  meas tran phi3_fall when v(phi3d)=$&half fall=$&pulse
  let phi3_width = phi3_fall - phi3_rise
  if phi3_rise < 0
    let phi3_width = -1
  end
  echo "$&pulse $&phi3_width" >> phi3.dat
  let pulse = pulse + 1
end

* Sample OUT and VALID at the end of every bin from the last warm-up bin on
linearize v(out) v(ref) v(valid) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8) v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14) v(xdut.a15) v(xdut.a16) v(xdut.xline.b2) v(xdut.xline.b3) v(xdut.xline.b4) v(xdut.xline.b5) v(xdut.xline.b6) v(xdut.xline.b7) v(xdut.xline.b8) v(xdut.xline.b9) v(xdut.xline.b10) v(xdut.xline.b11) v(xdut.xline.b12) v(xdut.xline.b13) v(xdut.xline.b14) v(xdut.xline.b15) v(xdut.xline.b16) v(xdut.ob) v(iin1) v(iin2) v(iin3) v(iin4) v(iin5) v(iin6) v(iin7) v(iin8) v(xdut.col1) v(xdut.col2) v(xdut.col3) v(xdut.col4) v(xdut.col5) v(xdut.col6) v(xdut.col7) v(xdut.col8) v(xdut.col9) v(xdut.col10) v(xdut.col11) v(xdut.col12) v(xdut.col13) v(xdut.col14) v(xdut.col15) v(xdut.col16)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
echo "# bin out_minus_ref valid_v" > whole.dat
let bin = 17
while bin < 40
  let index = floor((first_bin + (bin + 1) * bin_length - 30n) / tstep)
  let sample = v(out)[index] - v(ref)[index]
  let flag = v(valid)[index]
  echo "$&bin $&sample $&flag" >> whole.dat
  let bin = bin + 1
end

* Find node extremes after the line clear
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
let out_low = vecmin(v(out)[settled,last])
let out_high = vecmax(v(out)[settled,last])
echo "bucket_min_v = $&bucket_min"
echo "bucket_max_v = $&bucket_max"
echo "iin_max_v = $&iin_max"
echo "col_min_v = $&col_min"
echo "col_max_v = $&col_max"
echo "out_min_v = $&out_low"
echo "out_max_v = $&out_high"
rusage time
.endc
.end
