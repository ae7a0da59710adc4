hound-correlator whole macro at one corner
.include circuits/template_array.sp
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include circuits/hound_correlator.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/whole_stimulus.inc

.include benches/include/macro_pins.inc

* A 0.1 % Newton tolerance is ample for a figure judged in percent of full scale
.option reltol=1e-3

.control
shell ln -sf $ROOT/build/rtl/sequencer_cosim.vvp sequencer_cosim.vvp
save v(out) v(ref) v(valid) v(iin1) v(iin2) v(iin3) v(iin4) v(iin5) v(iin6) v(iin7) v(iin8)
+ v(xdut.col1) v(xdut.col16) v(xdut.ob) v(xdut.a1) v(xdut.a8) v(xdut.a16)
tran 10n 168.7u uic

* Sample OUT at the end of every valid bin
linearize v(out) v(ref) v(valid)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
echo "# bin out_minus_ref" > whole.dat
let bin = 17
while bin < 36
  let index = floor((first_bin + (bin + 1) * bin_length - 30n) / tstep)
  let sample = v(out)[index] - v(ref)[index]
  let flag = v(valid)[index]
  if flag < 0.5
    echo "whole: VALID low at the end of bin $&bin"
    quit 1
  end
  echo "$&bin $&sample" >> whole.dat
  let bin = bin + 1
end
setplot tran1

* Node extremes after the line clear
let settled = 22.63u
echo "out_max_v = $&vecmax(v(out))"
echo "out_min_v = $&vecmin(v(out))"
.endc
.end
