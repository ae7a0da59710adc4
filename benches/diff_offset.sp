Differencer output at zero input
.include circuits/differencer.sp
.include circuits/phase_drivers.sp

* supplies and bias references, 1 uA each
* Everything ramps up in 0.5 us from zero, so the run starts with uic and needs no operating point.
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vcore vddd 0 pwl(0 0 0.5u {vddd})
vgate vgg_pin 0 pwl(0 0 0.5u 2.4)
rgate vgg_pin vgg 10k
xgatecap vgg 0 cap_cmim w=115u l=115u
ipbo pbo 0 pwl(0 0 0.5u 1u)
xpbo pbo pbo vdd vdd sg13_hv_pmos w=4u l=2u

* OTA nMOS line, copied from PBO as in the bias block
xsinkcopy sink_diode pbo vdd vdd sg13_hv_pmos w=4u l=2u
xnbo sink_diode sink_diode 0 0 sg13_hv_nmos w=2u l=2u
xnbofilter sink_diode nbo 0 rhigh w=0.5u l=20u
xnbocap nbo 0 cap_cmim w=10u l=10u

* follower line, apart from the OTA's as in the bias block
ipbf pbf 0 pwl(0 0 0.5u 1u)
xpbf pbf pbf vdd vdd sg13_hv_pmos w=4u l=2u

* REF divider with its decoupling
vsensehigh vdd refhigh 0
xrefhi refhigh ref 0 rhigh w=0.5u l=680u
xreflo ref reflow 0 rhigh w=0.5u l=680u
vsenselow reflow 0 0
xrefcap ref 0 cap_cmim w=115u l=115u

* speed up the divider a hundredfold until tick 12 of the first bin
* From zero, its 22 us time constant would leave REF drifting by mV a bin at the measured bins.
* The extra current is the divider's own net current, so REF settles at the divider's value with
* its mismatch.
bstart ref 0 i = time < 3u ? 100 * (i(vsenselow) - i(vsensehigh)) : 0

* sequencer outputs at core level, 4 us test bin of 250 ns ticks
.param tick=250n bin=4u edge=2n
vrstd rstd_drive 0 pulse({vddd} 0 {2*tick} {edge} {edge} {14*tick-edge} {bin})
vrstrd rstrd_drive 0 pulse(0 {vddd} {tick} {edge} {edge} {tick-edge} {bin})
vsmpd smpd_drive 0 pulse({vddd} 0 {3*tick} {edge} {edge} {9*tick-edge} {bin})
rrstd rstd_drive rstd 1k
rrstrd rstrd_drive rstrd 1k
rsmpd smpd_drive smpd 1k
rquiet quiet 0 1k

* drivers and differencer, trim at its nominal code 16
xdrivers quiet quiet quiet rstd rstrd smpd quiet quiet p1 p2 t1 t2 p3 p3b rst rstb rstr rstrb smp smpb vddd vgg vdd 0 phase_drivers
xdiff ob out ref rst rstb rstr rstrb smp smpb 0 0 0 0 vdd nbo pbo pbf vdd 0 differencer
xload out 0 cap_cmim w=36.46u l=36.46u

* output bucket held at rest by the bench
vbucket bucket_drive 0 1.0
rbucket bucket_drive ob 100k
xbucket ob 0 cap_cmim w=51.6u l=51.6u

.control
echo "running four test bins"
tran 10n 16u uic
let zero_out_v = -1e6
let previous_bin_v = -1e6
let difference = v(out) - v(ref)
meas tran zero_out_v find difference at=15.99u
meas tran previous_bin_v find difference at=11.99u
if zero_out_v > -1e5
  let zero_out_mv = zero_out_v*1000
  let previous_bin_mv = previous_bin_v*1000
  echo "previous_bin_mv = $&previous_bin_mv"
  echo "zero_out_mv = $&zero_out_mv"
end
rusage time
.endc
.end
