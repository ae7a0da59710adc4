* Tap 16 path with the differencer
* Bias
xbias vdd 0 vgg ibc ibo nbc pbc nbo pbo pbf ref bias
xcascode vdd 0 nbc pbc casn casc_bias
xshield vdd 0 vgg nbc pbc vsh shield_bias

* One channel and its cell for the column of eight
* Without mismatch the eight channels and their cells carry the same currents at the same nodes,
* so one pair is simulated and its column current is copied eight times into COL. The copy holds
* the cell's drain at COL, so it carries the cells' junction current too.
xload1 iin1 source_load
xchannel1 iin1 g1 casn 0 chan_mirror
xcell1 cell_col g1 casn wl1 bl1 blb1 vdd 0 template_cell
rwl1 wld1 wl1 2k
rbl1 bld1 bl1 2k
rblb1 blbd1 blb1 2k
ecopy copy_held 0 col 0 1
vcopy copy_held cell_col 0
fcopy col 0 vcopy 8
xwirecol col 0 column_wire

* Conveyor, fat zero, stage 16 and the output bucket
xconveyor col a16 p3 p3b nbc pbc vdd 0 conveyor
xfatzero a16 p3 p3b nbc pbc vdd 0 fatzero
* B16 is held at VDD with its plate at VSS, so A16 carries this column's packets alone
xstage16 vdd a16 ob p1 0 t1 t2 vsh 0 bbd_stage
xout ob p2 t1 vsh vdd 0 bbd_out

* Plates and gates of the fifteen stages left out
xplate1 p1 p1_dummy cap_cmim w=141.4u l=141.4u     $ fifteen 2 pF A plates
xplate1g p1_dummy 0 cap_cmim w=141.4u l=141.4u     $ the ground halves of their buckets
xplate2 p2 p2_dummy cap_cmim w=141.4u l=141.4u     $ fifteen 2 pF B plates
xplate2g p2_dummy 0 cap_cmim w=141.4u l=141.4u
xgate1 t1 0 cparasitic c=0.32p                     $ 0.3 pF for fourteen stages in the short line, scaled to fifteen
xgate2 t2 0 cparasitic c=0.32p
xswitch3 p3 0 cparasitic c=0.2p
xswitch3b p3b 0 cparasitic c=0.2p

* Phase drivers
xdrivers phi1d phi2d phi3d rstd rstrd smpd tg1d tg2d p1 p2 t1 t2 p3 p3b rst rstb rstr rstrb smp smpb
+ vddd vgg vdd 0 phase_drivers

* Differencer and its output load
xdifferencer ob out ref rst rstb rstr rstrb smp smpb trim0 trim1 trim2 trim3 trim4 nbo pbo pbf vdd 0 differencer
cout out 0 2p

* Settle REF before the line clear ends
* REF charges its 20 pF through the divider from power-up, and OUT - REF takes REF's movement in at
* about C1 over C2. Until 3 us a source pulls REF to a copy of the divider, so REF starts at the
* divider's own level, as on a part that has been powered for a while.
xrefhigh vdd ref_copy 0 rhigh w=0.5u l=150u
xreflow ref_copy 0 0 rhigh w=0.5u l=150u
bstart ref 0 i = time < 3u ? 1e-4 * (v(ref) - v(ref_copy)) : 0
