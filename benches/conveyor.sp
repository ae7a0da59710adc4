Conveyor loop phase margin

* supplies
Vdd VDD 0 {vdd}

* bias lines from 1 uA references
Ibc VDD NBC 1u
XMnbc NBC NBC 0 0 sg13_hv_nmos w=2u l=2u
Ipc PBC 0 1u
XMpbc PBC PBC VDD VDD sg13_hv_pmos w=4u l=2u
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
XCwire1 COL1 0 cparasitic c=0.15p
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
XCwire2 COL2 0 cparasitic c=0.15p
Xconveyor2 COL2 OUT2 0 VDD NBC PBC VDD 0 conveyor
Vprobe2 PROBE2 0 dc 0 ac 0
Cprobe2 PROBE2 xconveyor2.gate 1

* bucket ports, open while the take switches are off
Rout1 OUT1 0 1T
Rout2 OUT2 0 1T

.control
echo "conveyor: loop gain at 10 nA and 1 uA column current"
let pm_low = -1
let pm_high = -1
let vcol_low = 0
let vcol_high = 0
foreach icol 10n 1u
  alterparam icolumn = $icol
  reset
  op
  let vcol = v(col1)
  echo "column $icol: COL at $&vcol V"
  if $icol eq 10n
    let vcol_low = vcol
  else
    let vcol_high = vcol
  end
  alter vprobe1 ac = 1
  alter vprobe2 ac = 1
  ac dec 40 10 1e9
  let loop = -(v(xconveyor1.gate)/v(col1)) * (v(col2)/v(xconveyor2.gate))
  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  let margin = -1
  if unity > 0
    meas ac phase_at_unity find phase_deg at=unity
    let margin = 180 + phase_at_unity
  end
  if $icol eq 10n
    let pm_low = margin
  else
    let pm_high = margin
  end
  destroy all
end
if (pm_low > 0) & (pm_high > 0)
  let pm = pm_low
  if pm_high < pm_low
    let pm = pm_high
  end
  echo "pm_10n_deg = $&pm_low"
  echo "pm_1u_deg = $&pm_high"
  echo "pm_deg = $&pm"
end
echo "vcol_10n_v = $&vcol_low"
echo "vcol_1u_v = $&vcol_high"
.endc
.end
