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

* A 0.1 % Newton tolerance is ample for a figure judged in percent of full scale
.option reltol=1e-3

.control
shell ln -sf $ROOT/build/rtl/sequencer_cosim.vvp sequencer_cosim.vvp
save v(vdd) v(vddd) v(vgg_source) v(ibc) v(ibo) i(vvdd) i(vvddd) i(vvgg)
tran 10n 94.7u uic

* Supply and bias-pin power over the last test bin
let supply = -v(vdd)*i(vvdd) - v(vddd)*i(vvddd) - v(vgg_source)*i(vvgg) + (v(ibc) + v(ibo))*1u
linearize supply
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
let energy = integ(supply)
let start = floor((first_bin + 17 * bin_length) / tstep)
let stop = floor((first_bin + 18 * bin_length) / tstep)
let hold_start = floor((first_bin + 17 * bin_length + 13 * 250n) / tstep)
let bin_energy = energy[stop] - energy[start]
let hold_power = (energy[stop] - energy[hold_start]) / ((stop - hold_start) * tstep)
echo "bin_energy_j $&bin_energy" > power.dat
echo "hold_power_w $&hold_power" >> power.dat
echo "logic_power_w 20e-6" >> power.dat
.endc
.end
