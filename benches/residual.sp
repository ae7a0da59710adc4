hound-correlator zero-input residual and full scale
.include circuits/template_array.sp
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include circuits/hound_correlator.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/residual_stimulus.inc
.include benches/include/macro_pins.inc

.control
shell ln -sf $ROOT/build/rtl/sequencer_cosim.vvp sequencer_cosim.vvp
save v(out) v(ref) v(valid) v(xdut.ob) v(xdut.a1) v(xdut.a16)
tran 10n 106.7u uic

* Sample OUT at the end of the zero bins and the full-scale bin
linearize v(out) v(ref) v(valid)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
echo "# residual levels" > residual.dat
let bin = 17
while bin < 21
  let index = floor((first_bin + (bin + 1) * bin_length - 30n) / tstep)
  let sample = v(out)[index] - v(ref)[index]
  if v(valid)[index] < 0.5
    echo "residual: VALID low at the end of bin $&bin"
    quit 1
  end
  if bin < 20
    echo "zero$&bin $&sample" >> residual.dat
  else
    echo "full $&sample" >> residual.dat
  end
  let bin = bin + 1
end
setplot tran1

* Reset noise estimate from the line's reset charges
let kt = 1.380649e-23 * (273.15 + 27)
let resets = 33
let bucket = 4p
let gain = 2
let noise = 1e3 * gain * sqrt(2 * resets * kt / bucket)
echo "noise_est_27c_mv = $&noise"
.endc
.end
