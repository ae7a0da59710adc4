hound-correlator tap gain through one column and two stages
* Looser relative tolerance and the KLU solver, for run time
* Convergence record: doc/results/convergence.txt (make convergence-line). At the sign-off's
* reltol of 1e-4 the run takes about twice as long.
.option reltol=1e-3 klu
.include circuits/phase_drivers.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/tap_stimulus.inc

.include benches/include/short_line.inc

.control
shell ln -sf $ROOT/build/rtl/sequencer.so sequencer.so
save v(ob) v(a1) v(col)
tran 10n 54.5u uic

* Output bucket at rest, one bin after each packet
linearize v(ob)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
let zero_index = floor((first_bin + 6 * bin_length + 13.5 * 250n) / tstep)
let full_index = floor((first_bin + 7 * bin_length + 13.5 * 250n) / tstep)
let gain = v(ob)[zero_index] - v(ob)[full_index]
let zero_level = v(ob)[zero_index]
echo "ob_zero_v = $&zero_level"
echo "gain = $&gain"
rusage time
.endc
.end
