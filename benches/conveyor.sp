Conveyor loop phase margin

* supplies
Vdd VDD 0 {vdd}

* bias pins and the bias blocks
Bibc VDD IBC i=1u*tanh((v(VDD)-v(IBC))/0.2)
Bibo VDD IBO i=1u*tanh((v(VDD)-v(IBO))/0.2)
Cibc IBC 0 0.2p
Cibo IBO 0 0.2p
Vvgg VGGPIN 0 2.4
Rvgg VGGPIN VGG 10k
Xbias VDD 0 VGG IBC IBO NBC PBC NBO PBO PBF REF bias
Xcasc VDD 0 NBC PBC CASN casc_bias

* channel input, the column current with every bit set
.param icolumn=10n
Iin VDD IIN {icolumn}
Rin IIN 0 100Meg
XCin IIN 0 cparasitic c=0.2p
Xmirror IIN G CASN 0 chan_mirror

* write lines hold a 1 in every cell
Vwl WLS 0 {vdd}
Rwl WLS WL 2k
Vbl BLS 0 {vdd}
Rbl BLS BL 2k
Vblb BLBS 0 0
Rblb BLBS BLB 2k

* first column and conveyor, COL probed
* The loop is broken for AC by two large-C probes and stays closed at DC. This copy
* gives the amplifier part (COL to GATE), the second the cascode part (GATE to COL),
* and the loop gain is minus their product. Both outputs rest on VDD (P3 low).
Xcell1_1 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_2 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_3 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_4 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_5 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_6 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_7 COL1 G CASN WL BL BLB VDD 0 template_cell
Xcell1_8 COL1 G CASN WL BL BLB VDD 0 template_cell
Xwirecol1 COL1 0 column_wire
Xconveyor1 COL1 OUT1 0 VDD NBC PBC VDD 0 conveyor
Vprobe1 PROBE1 0 dc 0 ac 0
Cprobe1 PROBE1 COL1 1

* second column and conveyor, probed at its internal GATE node
Xcell2_1 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_2 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_3 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_4 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_5 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_6 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_7 COL2 G CASN WL BL BLB VDD 0 template_cell
Xcell2_8 COL2 G CASN WL BL BLB VDD 0 template_cell
Xwirecol2 COL2 0 column_wire
Xconveyor2 COL2 OUT2 0 VDD NBC PBC VDD 0 conveyor
Vprobe2 PROBE2 0 dc 0 ac 0
Cprobe2 PROBE2 xconveyor2.gate 1

* bucket ports, open while the take switches are off
Rout1 OUT1 0 1T
Rout2 OUT2 0 1T

.control
echo "conveyor: loop gain at zero, 10 nA and 1 uA column current"
let margins = vector(3) - 1
let levels = vector(3)
let case = 0

* sweep the column current, the bleed alone first
foreach icol 0 10n 1u
  alterparam icolumn = $icol
  reset
  op
  let levels[case] = v(col1)

  * break the loop for AC
  alter vprobe1 ac = 1
  alter vprobe2 ac = 1
  ac dec 40 10 1e9
  let loop = -(v(xconveyor1.gate)/v(col1)) * (v(col2)/v(xconveyor2.gate))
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

* print each case and the worst
let pm_zero = margins[0]
let pm_low = margins[1]
let pm_high = margins[2]
let vcol_zero = levels[0]
let vcol_low = levels[1]
let vcol_high = levels[2]
if vecmin(margins) > 0
  let pm = vecmin(margins)
  echo "pm_0_deg = $&pm_zero"
  echo "pm_10n_deg = $&pm_low"
  echo "pm_1u_deg = $&pm_high"
  echo "pm_deg = $&pm"
end
echo "vcol_0_v = $&vcol_zero"
echo "vcol_10n_v = $&vcol_low"
echo "vcol_1u_v = $&vcol_high"
rusage time
.endc
.end
