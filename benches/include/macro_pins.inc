* Macro pins with their bench loads
* Channel source loads
xload1 iin1 source_load
xload2 iin2 source_load
xload3 iin3 source_load
xload4 iin4 source_load
xload5 iin5 source_load
xload6 iin6 source_load
xload7 iin7 source_load
xload8 iin8 source_load

* Host pins through their drivers
rwl1 wld1 wl1 2k
rwl2 wld2 wl2 2k
rwl3 wld3 wl3 2k
rwl4 wld4 wl4 2k
rwl5 wld5 wl5 2k
rwl6 wld6 wl6 2k
rwl7 wld7 wl7 2k
rwl8 wld8 wl8 2k
rbl1 bld1 bl1 2k
rblb1 blbd1 blb1 2k
rbl2 bld2 bl2 2k
rblb2 blbd2 blb2 2k
rbl3 bld3 bl3 2k
rblb3 blbd3 blb3 2k
rbl4 bld4 bl4 2k
rblb4 blbd4 blb4 2k
rbl5 bld5 bl5 2k
rblb5 blbd5 blb5 2k
rbl6 bld6 bl6 2k
rblb6 blbd6 blb6 2k
rbl7 bld7 bl7 2k
rblb7 blbd7 blb7 2k
rbl8 bld8 bl8 2k
rblb8 blbd8 blb8 2k
rbl9 bld9 bl9 2k
rblb9 blbd9 blb9 2k
rbl10 bld10 bl10 2k
rblb10 blbd10 blb10 2k
rbl11 bld11 bl11 2k
rblb11 blbd11 blb11 2k
rbl12 bld12 bl12 2k
rblb12 blbd12 blb12 2k
rbl13 bld13 bl13 2k
rblb13 blbd13 blb13 2k
rbl14 bld14 bl14 2k
rblb14 blbd14 blb14 2k
rbl15 bld15 bl15 2k
rblb15 blbd15 blb15 2k
rbl16 bld16 bl16 2k
rblb16 blbd16 blb16 2k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 0 trim3 10k
rtrim4 vdd trim4 10k
cout out 0 2p

xdut vdd 0 vddd vgg ibc ibo iin1 iin2 iin3 iin4
+ iin5 iin6 iin7 iin8 wl1 wl2 wl3 wl4 wl5 wl6
+ wl7 wl8 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8
+ bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12
+ blb13 blb14 blb15 blb16 trim0 trim1 trim2 trim3 trim4 out
+ ref phi1d phi2d phi3d rstd rstrd smpd tg1d tg2d hound_correlator
