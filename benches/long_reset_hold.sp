Line path held in reset for 10 ms
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include benches/include/line_path.inc

* supplies and bias pins, ramped from zero as in the macro benches
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})
vvgg vgg_source 0 pwl(0 0 0.5u 2.4)
rvgg vgg_source vgg 10k
vvbias vbias 0 pwl(0 0 0.5u {vdd})
bibc vbias ibc i=1u*tanh((v(vbias)-v(ibc))/0.2)
bibo vbias ibo i=1u*tanh((v(vbias)-v(ibo))/0.2)
cibc ibc 0 0.2p
cibo ibo 0 0.2p

* time points every 10 ns through the supply ramp
* The run's step cap is 100 us for the quiet hold, and steps that long across the ramp stopped it
* with 'timestep too small' on IBC. Each corner of this marker is a breakpoint.
vramp_steps ramp_steps 0 pwl(0n 0 10n 0.1 20n 0 30n 0.1 40n 0 50n 0.1 60n 0 70n 0.1 80n 0 90n 0.1
+ 100n 0 110n 0.1 120n 0 130n 0.1 140n 0 150n 0.1 160n 0 170n 0.1 180n 0 190n 0.1
+ 200n 0 210n 0.1 220n 0 230n 0.1 240n 0 250n 0.1 260n 0 270n 0.1 280n 0 290n 0.1
+ 300n 0 310n 0.1 320n 0 330n 0.1 340n 0 350n 0.1 360n 0 370n 0.1 380n 0 390n 0.1
+ 400n 0 410n 0.1 420n 0 430n 0.1 440n 0 450n 0.1 460n 0 470n 0.1 480n 0 490n 0.1
+ 500n 0 510n 0.1 520n 0 530n 0.1 540n 0 550n 0.1 560n 0 570n 0.1 580n 0 590n 0.1
+ 600n 0 610n 0.1 620n 0 630n 0.1 640n 0 650n 0.1 660n 0 670n 0.1 680n 0 690n 0.1
+ 700n 0 710n 0.1 720n 0 730n 0.1 740n 0 750n 0.1 760n 0 770n 0.1 780n 0 790n 0.1
+ 800n 0 810n 0.1 820n 0 830n 0.1 840n 0 850n 0.1 860n 0 870n 0.1 880n 0 890n 0.1
+ 900n 0 910n 0.1 920n 0 930n 0.1 940n 0 950n 0.1 960n 0 970n 0.1 980n 0 990n 0.1
+ 1000n 0)
rramp_steps ramp_steps 0 1meg

* sequencer outputs, all low while RST_N is low
* The sequencer itself is left out, so its clock sets no time points over the 10 ms.
rseq1 phi1d 0 2k
rseq2 phi2d 0 2k
rseq3 phi3d 0 2k
rseq4 rstd 0 2k
rseq5 rstrd 0 2k
rseq6 smpd 0 2k
rseq8 tg1d 0 2k
rseq9 tg2d 0 2k

.control
echo "long_reset_hold: 10 ms in reset, less the 2 us that the release deck holds"
tran 1u 9.998m 0 100u uic
set filetype=ascii
write hold.raw
rusage time
.endc
.end
