* Tap 16 path: channels, one column, its conveyor and a two-stage line
* Bias
xbias vdd 0 vgg ibc ibo nbc pbc nbo pbo pbf ref bias
xcascode vdd 0 nbc pbc casn casc_bias
xshield vdd 0 vgg nbc pbc vsh shield_bias

* Channels and one column of cells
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

* Conveyor, fat zero and a two-stage line
xconveyor col a1 p3 p3b nbc pbc vdd 0 conveyor
xfatzero a1 p3 p3b nbc pbc vdd 0 fatzero
* B1 is held at VDD with its plate at VSS, as in the line
xstage1 vdd a1 b2 p1 0 t1 t2 vsh 0 bbd_stage
xstage2 b2 a2 ob p1 p2 t1 t2 vsh 0 bbd_stage
xout ob p2 t1 vsh vdd 0 bbd_out

* Plates and gates of the fourteen stages left out
xplate1 p1 p1_dummy cap_cmim w=136.6u l=136.6u
xplate1g p1_dummy 0 cap_cmim w=136.6u l=136.6u
xplate2 p2 p2_dummy cap_cmim w=136.6u l=136.6u
xplate2g p2_dummy 0 cap_cmim w=136.6u l=136.6u
xgate1 t1 0 cparasitic c=0.3p
xgate2 t2 0 cparasitic c=0.3p
xswitch3 p3 0 cparasitic c=0.2p
xswitch3b p3b 0 cparasitic c=0.2p

* Phase drivers
xdrivers phi1d phi2d phi3d rstd rstrd smpd tg1d tg2d p1 p2 t1 t2 p3 p3b rst rstb rstr rstrb smp smpb
+ vddd vgg vdd 0 phase_drivers

