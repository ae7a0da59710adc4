hound-correlator staircase through column 16 and the whole line, alone and under load
.include circuits/bbd_line.sp
.include circuits/differencer.sp
.include circuits/phase_drivers.sp
.include benches/include/sequencer.inc
.include benches/include/supplies.inc
.include benches/include/staircase_stimulus.inc

* Bias
xbias vdd 0 vgg ibc ibo nbc pbc nbo pbo pbf ref bias
xcascode vdd 0 nbc pbc casn casc_bias
xshield vdd 0 vgg nbc pbc vsh shield_bias

* Channels and column 16
xload1 iin1 source_load
xchannel1 iin1 g1 casn 0 chan_mirror
xcell1 col g1 casn wl1 bl1 blb1 vdd 0 template_cell
rwl1 wld1 wl1 2k
xload2 iin2 source_load
xchannel2 iin2 g2 casn 0 chan_mirror
xcell2 col g2 casn wl2 bl1 blb1 vdd 0 template_cell
rwl2 wld2 wl2 2k
xload3 iin3 source_load
xchannel3 iin3 g3 casn 0 chan_mirror
xcell3 col g3 casn wl3 bl1 blb1 vdd 0 template_cell
rwl3 wld3 wl3 2k
xload4 iin4 source_load
xchannel4 iin4 g4 casn 0 chan_mirror
xcell4 col g4 casn wl4 bl1 blb1 vdd 0 template_cell
rwl4 wld4 wl4 2k
xload5 iin5 source_load
xchannel5 iin5 g5 casn 0 chan_mirror
xcell5 col g5 casn wl5 bl1 blb1 vdd 0 template_cell
rwl5 wld5 wl5 2k
xload6 iin6 source_load
xchannel6 iin6 g6 casn 0 chan_mirror
xcell6 col g6 casn wl6 bl1 blb1 vdd 0 template_cell
rwl6 wld6 wl6 2k
xload7 iin7 source_load
xchannel7 iin7 g7 casn 0 chan_mirror
xcell7 col g7 casn wl7 bl1 blb1 vdd 0 template_cell
rwl7 wld7 wl7 2k
xload8 iin8 source_load
xchannel8 iin8 g8 casn 0 chan_mirror
xcell8 col g8 casn wl8 bl1 blb1 vdd 0 template_cell
rwl8 wld8 wl8 2k
rbl1 bld1 bl1 2k
rblb1 blbd1 blb1 2k
xwirecol col 0 column_wire

* Channel of the loaded columns
* It carries nothing before the load starts, so the first pass sees columns 1 to 15 idle, with
* only their conveyors' bleed, as in the macro with those bits cleared.
xloadpin iload source_load
xloadchannel iload gload casn 0 chan_mirror

* Loaded columns 1 to 15
* The eight cells of a column share every node here, so one cell at m=8 stands for them exactly at
* a process corner; a mismatch run would give the eight one draw.
* Their bit lines hold a 1, and they are written with row 1 of column 16.
xloadcell1 col1 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell2 col2 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell3 col3 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell4 col4 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell5 col5 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell6 col6 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell7 col7 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell8 col8 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell9 col9 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell10 col10 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell11 col11 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell12 col12 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell13 col13 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell14 col14 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xloadcell15 col15 gload casn wl1 vdd 0 vdd 0 template_cell m=8
xwirecol1 col1 0 column_wire
xwirecol2 col2 0 column_wire
xwirecol3 col3 0 column_wire
xwirecol4 col4 0 column_wire
xwirecol5 col5 0 column_wire
xwirecol6 col6 0 column_wire
xwirecol7 col7 0 column_wire
xwirecol8 col8 0 column_wire
xwirecol9 col9 0 column_wire
xwirecol10 col10 0 column_wire
xwirecol11 col11 0 column_wire
xwirecol12 col12 0 column_wire
xwirecol13 col13 0 column_wire
xwirecol14 col14 0 column_wire
xwirecol15 col15 0 column_wire

* Conveyors, the fat zero and the line
xconveyor1 col1 a1 p3 p3b nbc pbc vdd 0 conveyor
xconveyor2 col2 a2 p3 p3b nbc pbc vdd 0 conveyor
xconveyor3 col3 a3 p3 p3b nbc pbc vdd 0 conveyor
xconveyor4 col4 a4 p3 p3b nbc pbc vdd 0 conveyor
xconveyor5 col5 a5 p3 p3b nbc pbc vdd 0 conveyor
xconveyor6 col6 a6 p3 p3b nbc pbc vdd 0 conveyor
xconveyor7 col7 a7 p3 p3b nbc pbc vdd 0 conveyor
xconveyor8 col8 a8 p3 p3b nbc pbc vdd 0 conveyor
xconveyor9 col9 a9 p3 p3b nbc pbc vdd 0 conveyor
xconveyor10 col10 a10 p3 p3b nbc pbc vdd 0 conveyor
xconveyor11 col11 a11 p3 p3b nbc pbc vdd 0 conveyor
xconveyor12 col12 a12 p3 p3b nbc pbc vdd 0 conveyor
xconveyor13 col13 a13 p3 p3b nbc pbc vdd 0 conveyor
xconveyor14 col14 a14 p3 p3b nbc pbc vdd 0 conveyor
xconveyor15 col15 a15 p3 p3b nbc pbc vdd 0 conveyor
xconveyor16 col a16 p3 p3b nbc pbc vdd 0 conveyor
xfatzero a1 p3 p3b nbc pbc vdd 0 fatzero
xline a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 ob p1 p2 t1 t2 vsh vdd 0 bbd_line

* Differencer at trim code 16
xdifferencer ob out ref rst rstb rstr rstrb smp smpb trim0 trim1 trim2 trim3 trim4 nbo pbo pbf vdd 0 differencer
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 0 trim3 10k
rtrim4 vdd trim4 10k
cout out 0 2p

xdrivers phi1d phi2d phi3d rstd rstrd smpd tg1d tg2d p1 p2 t1 t2 p3 p3b rst rstb rstr rstrb smp smpb
+ vddd vgg vdd 0 phase_drivers

.control
shell ln -sf $ROOT/build/rtl/sequencer.so sequencer.so
save v(out) v(ref) v(ob) v(col) v(iin1) v(col1) v(a16)
tran 10n 294.7u uic

* Sample OUT at the end of every bin of both passes
linearize v(out) v(ref)
let tstep = 10n
let first_bin = 22.63u
let bin_length = 4u
echo "# bin out_minus_ref" > staircase.dat
let bin = 18
while bin < 68
  let index = floor((first_bin + (bin + 1) * bin_length - 30n) / tstep)
  let sample = v(out)[index] - v(ref)[index]
  echo "$&bin $&sample" >> staircase.dat
  let bin = bin + 1
end

* Node extremes after the line clear
setplot tran1
linearize v(iin1) v(col) v(col1) v(a16) v(ob) v(out)
let tstep = 10n
let first_bin = 22.63u
let settled = floor(first_bin / tstep)
let last = length(time) - 1
let iin_max = vecmax(v(iin1)[settled,last])
let col_low = vecmin(v(col)[settled,last])
let col_high = vecmax(v(col)[settled,last])
let load_col_low = vecmin(v(col1)[settled,last])
let load_col_high = vecmax(v(col1)[settled,last])
let a16_low = vecmin(v(a16)[settled,last])
let ob_low = vecmin(v(ob)[settled,last])
let out_low = vecmin(v(out)[settled,last])
let out_high = vecmax(v(out)[settled,last])
echo "iin_max_v = $&iin_max"
echo "col_min_v = $&col_low"
echo "col_max_v = $&col_high"
echo "load_col_min_v = $&load_col_low"
echo "load_col_max_v = $&load_col_high"
echo "a16_min_v = $&a16_low"
echo "ob_min_v = $&ob_low"
echo "out_min_v = $&out_low"
echo "out_max_v = $&out_high"
rusage time
.endc
.end
