Fat-zero loop phase margin

* supplies
Vdd VDD 0 {vdd}

* bias pins and the bias block
Bibc VDD IBC i=1u*tanh((v(VDD)-v(IBC))/0.2)
Bibo VDD IBO i=1u*tanh((v(VDD)-v(IBO))/0.2)
Cibc IBC 0 0.2p
Cibo IBO 0 0.2p
Vvgg VGGPIN 0 2.4
Rvgg VGGPIN VGG 10k
Xbias VDD 0 VGG IBC IBO NBC PBC NBO PBO PBF REF bias

* phi3 lines, low at rest and high while the fat zero fills A1
.param take=0
Vp3 P3S 0 {take*vdd}
Rp3 P3S P3 1k
Vp3b P3BS 0 {(1-take)*vdd}
Rp3b P3BS P3B 1k

* hold A1 within its boosted swing
Vbucket BKT 0 {0.85*vdd}

* first source, SINK probed
* The loop is broken for AC by two large-C probes and stays closed at DC. This copy
* gives the amplifier part (SINK to GATE), the second the cascode part (GATE to SINK),
* and the loop gain is minus their product.
Xfatzero1 BKT P3 P3B NBC PBC VDD 0 fatzero
Vprobe1 PROBE1 0 dc 0 ac 0
Cprobe1 PROBE1 xfatzero1.sink 1

* second source, GATE probed
Xfatzero2 BKT P3 P3B NBC PBC VDD 0 fatzero
Vprobe2 PROBE2 0 dc 0 ac 0
Cprobe2 PROBE2 xfatzero2.gate 1

.control
echo "fatzero: loop gain at rest and during the take"
let margins = vector(2) - 1
let levels = vector(2)
let case = 0

* step through the two phi3 states
foreach state 0 1
  alterparam take = $state
  reset
  op
  let levels[case] = v(xfatzero1.sink)

  * break the loop for AC
  alter vprobe1 ac = 1
  alter vprobe2 ac = 1
  ac dec 40 10 1e9
  let loop = -(v(xfatzero1.gate)/v(xfatzero1.sink)) * (v(xfatzero2.sink)/v(xfatzero2.gate))
  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi

  * read the margin at unity gain
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  if unity > 0
    meas ac phase_at_unity find phase_deg at=unity
    let margins[case] = 180 + phase_at_unity
  end
  let case = case + 1
  destroy all
end

* print each state and the worse
let pm_rest = margins[0]
let pm_take = margins[1]
let vsink_rest = levels[0]
let vsink_take = levels[1]
if vecmin(margins) > 0
  let pm = vecmin(margins)
  echo "pm_rest_deg = $&pm_rest"
  echo "pm_take_deg = $&pm_take"
  echo "pm_deg = $&pm"
end
echo "vsink_rest_v = $&vsink_rest"
echo "vsink_take_v = $&vsink_take"
rusage time
.endc
.end
