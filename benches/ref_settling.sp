REF settling over a 1 ms bin after a large output
.include circuits/differencer.sp
.include circuits/phase_drivers.sp

* supplies and VGG
vsupply vdd 0 {vdd}
vcore vddd 0 {vddd}
vgate vgg_pin 0 2.4
rgate vgg_pin vgg 10k

* bias references, 1 uA each with a real source's compliance
vbias vbias 0 {vdd}
bibcl vbias ibcl i=1u*tanh((v(vbias)-v(ibcl))/0.2)
bibol vbias ibol i=1u*tanh((v(vbias)-v(ibol))/0.2)
bibcz vbias ibcz i=1u*tanh((v(vbias)-v(ibcz))/0.2)
biboz vbias iboz i=1u*tanh((v(vbias)-v(iboz))/0.2)

* sequencer outputs of four 1 ms production bins
* Each edge comes 12 ns after its tick with a 1 ns ramp through 2 kOhm, as in the macro benches.
* The run starts from the operating point in tick 0 of bin 0, with RST and SMP high.
vrstd rstd_drive 0 pwl(0 {vddd} 512n {vddd} 513n 0
+ 1.000012m 0 1.000013m {vddd} 1.000512m {vddd} 1.000513m 0
+ 2.000012m 0 2.000013m {vddd} 2.000512m {vddd} 2.000513m 0
+ 3.000012m 0 3.000013m {vddd} 3.000512m {vddd} 3.000513m 0)
vrstrd rstrd_drive 0 pwl(0 0 262n 0 263n {vddd} 512n {vddd} 513n 0
+ 1.000262m 0 1.000263m {vddd} 1.000512m {vddd} 1.000513m 0
+ 2.000262m 0 2.000263m {vddd} 2.000512m {vddd} 2.000513m 0
+ 3.000262m 0 3.000263m {vddd} 3.000512m {vddd} 3.000513m 0)
vsmpd smpd_drive 0 pwl(0 {vddd} 762n {vddd} 763n 0 3.012u 0 3.013u {vddd}
+ 1.000762m {vddd} 1.000763m 0 1.003012m 0 1.003013m {vddd}
+ 2.000762m {vddd} 2.000763m 0 2.003012m 0 2.003013m {vddd}
+ 3.000762m {vddd} 3.000763m 0 3.003012m 0 3.003013m {vddd})
rrstd rstd_drive rstd 2k
rrstrd rstrd_drive rstrd 2k
rsmpd smpd_drive smpd 2k
rquiet quiet 0 2k

* output bucket levels
* The large copy's bucket drops 0.5 V in ticks 8.5 to 9.5 of bin 1 and stays there, so bin 1
* gives OUT - REF of about +1 V and bins 2 and 3 ideally zero. The zero copy's bucket stays put.
vbucketl bucketl_drive 0 pwl(0 1.5 1.002125m 1.5 1.002375m 1.0)
rbucketl bucketl_drive obl 10k
xbucketl obl 0 cap_cmim w=51.6u l=51.6u
vbucketz bucketz_drive 0 1.5
rbucketz bucketz_drive obz 10k
xbucketz obz 0 cap_cmim w=51.6u l=51.6u

* large copy: bias block with its REF divider, drivers, differencer and pin load
xbiasl vdd 0 vgg ibcl ibol nbcl pbcl nbol pbol pbfl refl bias
xdriversl quiet quiet quiet rstd rstrd smpd quiet quiet p1l p2l t1l t2l p3l p3bl rstl rstbl rstrl rstrbl smpl smpbl
+ vddd vgg vdd 0 phase_drivers
xdiffl obl outl refl rstl rstbl rstrl rstrbl smpl smpbl 0 0 0 0 vdd nbol pbol pbfl vdd 0 differencer
coutl outl 0 2p

* zero copy
xbiasz vdd 0 vgg ibcz iboz nbcz pbcz nboz pboz pbfz refz bias
xdriversz quiet quiet quiet rstd rstrd smpd quiet quiet p1z p2z t1z t2z p3z p3bz rstz rstbz rstrz rstrbz smpz smpbz
+ vddd vgg vdd 0 phase_drivers
xdiffz obz outz refz rstz rstbz rstrz rstrbz smpz smpbz 0 0 0 0 vdd nboz pboz pbfz vdd 0 differencer
coutz outz 0 2p

.control
save v(outl) v(refl) v(outz) v(refz)
echo "ref_settling: four 1 ms bins, the second with a +1 V output"
tran 10n 4.0001m 0 10u

* sample both copies at the end of bins 1 to 3
let large = v(outl) - v(refl)
let zero = v(outz) - v(refz)
let shift = v(refl) - v(refz)
echo "# key value" > ref_settling.dat
let bin = 1
while bin <= 3
  let sample_large = 1e6
  let sample_zero = 1e6
  let at_end = (bin + 1) * 1m - 20n
  meas tran sample_large find large at=$&at_end
  meas tran sample_zero find zero at=$&at_end
  if sample_large < 1e5 and sample_zero < 1e5
    echo "out_large_$&bin $&sample_large" >> ref_settling.dat
    echo "out_zero_$&bin $&sample_zero" >> ref_settling.dat
  end
  let bin = bin + 1
end

* measure REF's shift where C2's plate leaves it in bin 2, and its peak over bin 2
let ref_step = 1e6
meas tran ref_step find shift at=2.000510m
let first = 0
while time[first] < 2m
  let first = first + 1
end
let last = length(time) - 1
let ref_peak = vecmax(abs(shift[first,last]))
if ref_step < 1e5
  echo "ref_step $&ref_step" >> ref_settling.dat
end
echo "ref_peak $&ref_peak" >> ref_settling.dat
rusage time
.endc
.end
