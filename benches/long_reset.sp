Line path released after a 10 ms reset
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include benches/include/line_path.inc
.include benches/include/sequencer.inc

* supplies and bias pins at their settled levels
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvgg vgg_source 0 2.4
rvgg vgg_source vgg 10k
vvbias vbias 0 {vdd}
bibc vbias ibc i=1u*tanh((v(vbias)-v(ibc))/0.2)
bibo vbias ibo i=1u*tanh((v(vbias)-v(ibo))/0.2)
cibc ibc 0 0.2p
cibo ibo 0 0.2p

* RST_N rises 2 us into this run, the timing that the sequencer's edge marker follows
vrst_n rst_n 0 pwl(0 0 2u 0 2.02u {vddd})
vtest test 0 {vddd}

* every node as the hold deck left it
* The operating point holds each node at its level, so the floating buckets start where the
* 10 ms of reset left them.
.include hold.ic

.control
shell ln -sf $ROOT/build/rtl/sequencer.so sequencer.so
save v(out) v(ref) v(valid) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(a16) v(xline.b2) v(xline.b3) v(xline.b4) v(xline.b5) v(xline.b6) v(xline.b7) v(xline.b8) v(xline.b9) v(xline.b10) v(xline.b11) v(xline.b12) v(xline.b13) v(xline.b14) v(xline.b15) v(xline.b16) v(ob)
echo "long_reset: release, 80-tick line clear, 18 warm-up bins and 10 valid bins"
tran 10n 134.63u

* sample OUT and VALID at the end of every bin from the last warm-up bin on
linearize v(out) v(ref) v(valid) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(a16) v(xline.b2) v(xline.b3) v(xline.b4) v(xline.b5) v(xline.b6) v(xline.b7) v(xline.b8) v(xline.b9) v(xline.b10) v(xline.b11) v(xline.b12) v(xline.b13) v(xline.b14) v(xline.b15) v(xline.b16) v(ob)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
echo "# bin out_minus_ref valid_v" > long_reset.dat
let bin = 17
while bin < 28
  let index = floor((first_bin + (bin + 1) * bin_length - 30n) / tstep)
  let sample = v(out)[index] - v(ref)[index]
  let flag = v(valid)[index]
  echo "$&bin $&sample $&flag" >> long_reset.dat
  let bin = bin + 1
end

* find the bucket extremes from the end of the line clear
let settled = floor(first_bin / tstep)
let last = length(time) - 1
let bucket_min = 10
let bucket_max = -10
foreach node a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 xline.b2 xline.b3 xline.b4 xline.b5 xline.b6 xline.b7 xline.b8 xline.b9 xline.b10 xline.b11 xline.b12 xline.b13 xline.b14 xline.b15 xline.b16 ob
  let low = vecmin(v($node)[settled,last])
  let high = vecmax(v($node)[settled,last])
  if low < bucket_min
    let bucket_min = low
  end
  if high > bucket_max
    let bucket_max = high
  end
end
echo "bucket_min_v = $&bucket_min"
echo "bucket_max_v = $&bucket_max"
rusage time
.endc
.end
