template memory write and read
.include circuits/template_array.sp

* make the supplies and bias lines
vsupply vdd 0 {vdd}
ibc pbc 0 1u
xpref pbc pbc vdd vdd sg13_hv_pmos w=4u l=2u
ibn vdd nbc 1u
xnref nbc nbc 0 0 sg13_hv_nmos w=2u l=2u
xcascbias vdd 0 nbc pbc casn casc_bias

* drive one channel at 1 uA per read slot
iin1 0 in1 pwl(0 10n 2.5e-06 10n 2.51e-06 1u 4e-06 1u 4.01e-06 10n 1.66e-05 10n 1.661e-05 1u 1.81e-05 1u 1.811e-05 10n)
cin1 in1 0 0.2p
rin1 in1 0 100meg
xmirror1 in1 g1 casn 0 chan_mirror
iin2 0 in2 pwl(0 10n 4e-06 10n 4.01e-06 1u 5.5e-06 1u 5.51e-06 10n 1.81e-05 10n 1.811e-05 1u 1.96e-05 1u 1.961e-05 10n)
cin2 in2 0 0.2p
rin2 in2 0 100meg
xmirror2 in2 g2 casn 0 chan_mirror
iin3 0 in3 pwl(0 10n 5.5e-06 10n 5.51e-06 1u 7e-06 1u 7.01e-06 10n 1.96e-05 10n 1.961e-05 1u 2.11e-05 1u 2.111e-05 10n)
cin3 in3 0 0.2p
rin3 in3 0 100meg
xmirror3 in3 g3 casn 0 chan_mirror
iin4 0 in4 pwl(0 10n 7e-06 10n 7.01e-06 1u 8.5e-06 1u 8.51e-06 10n 2.11e-05 10n 2.111e-05 1u 2.26e-05 1u 2.261e-05 10n)
cin4 in4 0 0.2p
rin4 in4 0 100meg
xmirror4 in4 g4 casn 0 chan_mirror
iin5 0 in5 pwl(0 10n 8.5e-06 10n 8.51e-06 1u 1e-05 1u 1.001e-05 10n 2.26e-05 10n 2.261e-05 1u 2.41e-05 1u 2.411e-05 10n)
cin5 in5 0 0.2p
rin5 in5 0 100meg
xmirror5 in5 g5 casn 0 chan_mirror
iin6 0 in6 pwl(0 10n 1e-05 10n 1.001e-05 1u 1.15e-05 1u 1.151e-05 10n 2.41e-05 10n 2.411e-05 1u 2.56e-05 1u 2.561e-05 10n)
cin6 in6 0 0.2p
rin6 in6 0 100meg
xmirror6 in6 g6 casn 0 chan_mirror
iin7 0 in7 pwl(0 10n 1.15e-05 10n 1.151e-05 1u 1.3e-05 1u 1.301e-05 10n 2.56e-05 10n 2.561e-05 1u 2.71e-05 1u 2.711e-05 10n)
cin7 in7 0 0.2p
rin7 in7 0 100meg
xmirror7 in7 g7 casn 0 chan_mirror
iin8 0 in8 pwl(0 10n 1.3e-05 10n 1.301e-05 1u 1.45e-05 1u 1.451e-05 10n 2.71e-05 10n 2.711e-05 1u 2.86e-05 1u 2.861e-05 10n)
cin8 in8 0 0.2p
rin8 in8 0 100meg
xmirror8 in8 g8 casn 0 chan_mirror

* drive the word lines through the pins
* Odd channel rows hold one word and even rows its complement, so each phase writes four rows
* at once and every bit line driver carries four cells.
* The host drives them like a small logic cell, 1 ns edges through 2 kOhm. On 10 ns edges the
* runs at ff_low and ff_cold stopped with 'timestep too small' on a word-line rise.
vwl1 wldrive1 0 pwl(0 0 5.345e-07 0 5.355e-07 {vdd} 6.545e-07 {vdd} 6.555e-07 0 1.46345e-05 0 1.46355e-05 {vdd} 1.47545e-05 {vdd} 1.47555e-05 0)
rwl1 wldrive1 wl1 2k
vwl2 wldrive2 0 pwl(0 0 7.345e-07 0 7.355e-07 {vdd} 8.545e-07 {vdd} 8.555e-07 0 1.48345e-05 0 1.48355e-05 {vdd} 1.49545e-05 {vdd} 1.49555e-05 0)
rwl2 wldrive2 wl2 2k
vwl3 wldrive3 0 pwl(0 0 5.345e-07 0 5.355e-07 {vdd} 6.545e-07 {vdd} 6.555e-07 0 1.46345e-05 0 1.46355e-05 {vdd} 1.47545e-05 {vdd} 1.47555e-05 0)
rwl3 wldrive3 wl3 2k
vwl4 wldrive4 0 pwl(0 0 7.345e-07 0 7.355e-07 {vdd} 8.545e-07 {vdd} 8.555e-07 0 1.48345e-05 0 1.48355e-05 {vdd} 1.49545e-05 {vdd} 1.49555e-05 0)
rwl4 wldrive4 wl4 2k
vwl5 wldrive5 0 pwl(0 0 5.345e-07 0 5.355e-07 {vdd} 6.545e-07 {vdd} 6.555e-07 0 1.46345e-05 0 1.46355e-05 {vdd} 1.47545e-05 {vdd} 1.47555e-05 0)
rwl5 wldrive5 wl5 2k
vwl6 wldrive6 0 pwl(0 0 7.345e-07 0 7.355e-07 {vdd} 8.545e-07 {vdd} 8.555e-07 0 1.48345e-05 0 1.48355e-05 {vdd} 1.49545e-05 {vdd} 1.49555e-05 0)
rwl6 wldrive6 wl6 2k
vwl7 wldrive7 0 pwl(0 0 5.345e-07 0 5.355e-07 {vdd} 6.545e-07 {vdd} 6.555e-07 0 1.46345e-05 0 1.46355e-05 {vdd} 1.47545e-05 {vdd} 1.47555e-05 0)
rwl7 wldrive7 wl7 2k
vwl8 wldrive8 0 pwl(0 0 7.345e-07 0 7.355e-07 {vdd} 8.545e-07 {vdd} 8.555e-07 0 1.48345e-05 0 1.48355e-05 {vdd} 1.49545e-05 {vdd} 1.49555e-05 0)
rwl8 wldrive8 wl8 2k

* drive the bit lines through the pins
vbl1 bldrive1 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl1 bldrive1 bl1 2k
vblb1 blbdrive1 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb1 blbdrive1 blb1 2k
vbl2 bldrive2 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl2 bldrive2 bl2 2k
vblb2 blbdrive2 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb2 blbdrive2 blb2 2k
vbl3 bldrive3 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl3 bldrive3 bl3 2k
vblb3 blbdrive3 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb3 blbdrive3 blb3 2k
vbl4 bldrive4 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl4 bldrive4 bl4 2k
vblb4 blbdrive4 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb4 blbdrive4 blb4 2k
vbl5 bldrive5 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl5 bldrive5 bl5 2k
vblb5 blbdrive5 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb5 blbdrive5 blb5 2k
vbl6 bldrive6 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl6 bldrive6 bl6 2k
vblb6 blbdrive6 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb6 blbdrive6 blb6 2k
vbl7 bldrive7 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl7 bldrive7 bl7 2k
vblb7 blbdrive7 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb7 blbdrive7 blb7 2k
vbl8 bldrive8 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl8 bldrive8 bl8 2k
vblb8 blbdrive8 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb8 blbdrive8 blb8 2k
vbl9 bldrive9 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl9 bldrive9 bl9 2k
vblb9 blbdrive9 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb9 blbdrive9 blb9 2k
vbl10 bldrive10 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl10 bldrive10 bl10 2k
vblb10 blbdrive10 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb10 blbdrive10 blb10 2k
vbl11 bldrive11 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl11 bldrive11 bl11 2k
vblb11 blbdrive11 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb11 blbdrive11 blb11 2k
vbl12 bldrive12 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl12 bldrive12 bl12 2k
vblb12 blbdrive12 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb12 blbdrive12 blb12 2k
vbl13 bldrive13 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl13 bldrive13 bl13 2k
vblb13 blbdrive13 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb13 blbdrive13 blb13 2k
vbl14 bldrive14 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl14 bldrive14 bl14 2k
vblb14 blbdrive14 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb14 blbdrive14 blb14 2k
vbl15 bldrive15 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rbl15 bldrive15 bl15 2k
vblb15 blbdrive15 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rblb15 blbdrive15 blb15 2k
vbl16 bldrive16 0 pwl(0 0 5.045e-07 0 5.055e-07 {vdd} 7.045e-07 {vdd} 7.055e-07 0 1.48045e-05 0 1.48055e-05 {vdd})
rbl16 bldrive16 bl16 2k
vblb16 blbdrive16 0 pwl(0 0 7.045e-07 0 7.055e-07 {vdd} 1.48045e-05 {vdd} 1.48055e-05 0)
rblb16 blbdrive16 blb16 2k

xarray g1 g2 g3 g4 g5 g6 g7 g8 casn col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blb16 vdd 0 template_array

* hold the columns with their conveyors
* Each column also carries an estimated 1 mm route to its conveyor.
vp3 p3 0 {vdd}
vp3b p3b 0 0
xroute1 col1 0 cparasitic c=200f
xconveyor1 col1 bkt1 p3 p3b nbc pbc vdd 0 conveyor
vcol1 bkt1 0 2.0
xroute2 col2 0 cparasitic c=200f
xconveyor2 col2 bkt2 p3 p3b nbc pbc vdd 0 conveyor
vcol2 bkt2 0 2.0
xroute3 col3 0 cparasitic c=200f
xconveyor3 col3 bkt3 p3 p3b nbc pbc vdd 0 conveyor
vcol3 bkt3 0 2.0
xroute4 col4 0 cparasitic c=200f
xconveyor4 col4 bkt4 p3 p3b nbc pbc vdd 0 conveyor
vcol4 bkt4 0 2.0
xroute5 col5 0 cparasitic c=200f
xconveyor5 col5 bkt5 p3 p3b nbc pbc vdd 0 conveyor
vcol5 bkt5 0 2.0
xroute6 col6 0 cparasitic c=200f
xconveyor6 col6 bkt6 p3 p3b nbc pbc vdd 0 conveyor
vcol6 bkt6 0 2.0
xroute7 col7 0 cparasitic c=200f
xconveyor7 col7 bkt7 p3 p3b nbc pbc vdd 0 conveyor
vcol7 bkt7 0 2.0
xroute8 col8 0 cparasitic c=200f
xconveyor8 col8 bkt8 p3 p3b nbc pbc vdd 0 conveyor
vcol8 bkt8 0 2.0
xroute9 col9 0 cparasitic c=200f
xconveyor9 col9 bkt9 p3 p3b nbc pbc vdd 0 conveyor
vcol9 bkt9 0 2.0
xroute10 col10 0 cparasitic c=200f
xconveyor10 col10 bkt10 p3 p3b nbc pbc vdd 0 conveyor
vcol10 bkt10 0 2.0
xroute11 col11 0 cparasitic c=200f
xconveyor11 col11 bkt11 p3 p3b nbc pbc vdd 0 conveyor
vcol11 bkt11 0 2.0
xroute12 col12 0 cparasitic c=200f
xconveyor12 col12 bkt12 p3 p3b nbc pbc vdd 0 conveyor
vcol12 bkt12 0 2.0
xroute13 col13 0 cparasitic c=200f
xconveyor13 col13 bkt13 p3 p3b nbc pbc vdd 0 conveyor
vcol13 bkt13 0 2.0
xroute14 col14 0 cparasitic c=200f
xconveyor14 col14 bkt14 p3 p3b nbc pbc vdd 0 conveyor
vcol14 bkt14 0 2.0
xroute15 col15 0 cparasitic c=200f
xconveyor15 col15 bkt15 p3 p3b nbc pbc vdd 0 conveyor
vcol15 bkt15 0 2.0
xroute16 col16 0 cparasitic c=200f
xconveyor16 col16 bkt16 p3 p3b nbc pbc vdd 0 conveyor
vcol16 bkt16 0 2.0

* start every latch at 0
* A symmetric latch found by the operating point sits at mid-supply, and resolving 128 of them
* slows the transient, so the initial state is given instead.
.ic v(xarray.xcell1_1.bit)=0 v(xarray.xcell1_1.bitb)={vdd} v(xarray.xcell1_2.bit)=0 v(xarray.xcell1_2.bitb)={vdd} v(xarray.xcell1_3.bit)=0 v(xarray.xcell1_3.bitb)={vdd} v(xarray.xcell1_4.bit)=0 v(xarray.xcell1_4.bitb)={vdd} v(xarray.xcell1_5.bit)=0 v(xarray.xcell1_5.bitb)={vdd} v(xarray.xcell1_6.bit)=0 v(xarray.xcell1_6.bitb)={vdd} v(xarray.xcell1_7.bit)=0 v(xarray.xcell1_7.bitb)={vdd} v(xarray.xcell1_8.bit)=0 v(xarray.xcell1_8.bitb)={vdd} v(xarray.xcell1_9.bit)=0 v(xarray.xcell1_9.bitb)={vdd} v(xarray.xcell1_10.bit)=0 v(xarray.xcell1_10.bitb)={vdd} v(xarray.xcell1_11.bit)=0 v(xarray.xcell1_11.bitb)={vdd} v(xarray.xcell1_12.bit)=0 v(xarray.xcell1_12.bitb)={vdd} v(xarray.xcell1_13.bit)=0 v(xarray.xcell1_13.bitb)={vdd} v(xarray.xcell1_14.bit)=0 v(xarray.xcell1_14.bitb)={vdd} v(xarray.xcell1_15.bit)=0 v(xarray.xcell1_15.bitb)={vdd} v(xarray.xcell1_16.bit)=0 v(xarray.xcell1_16.bitb)={vdd}
.ic v(xarray.xcell2_1.bit)=0 v(xarray.xcell2_1.bitb)={vdd} v(xarray.xcell2_2.bit)=0 v(xarray.xcell2_2.bitb)={vdd} v(xarray.xcell2_3.bit)=0 v(xarray.xcell2_3.bitb)={vdd} v(xarray.xcell2_4.bit)=0 v(xarray.xcell2_4.bitb)={vdd} v(xarray.xcell2_5.bit)=0 v(xarray.xcell2_5.bitb)={vdd} v(xarray.xcell2_6.bit)=0 v(xarray.xcell2_6.bitb)={vdd} v(xarray.xcell2_7.bit)=0 v(xarray.xcell2_7.bitb)={vdd} v(xarray.xcell2_8.bit)=0 v(xarray.xcell2_8.bitb)={vdd} v(xarray.xcell2_9.bit)=0 v(xarray.xcell2_9.bitb)={vdd} v(xarray.xcell2_10.bit)=0 v(xarray.xcell2_10.bitb)={vdd} v(xarray.xcell2_11.bit)=0 v(xarray.xcell2_11.bitb)={vdd} v(xarray.xcell2_12.bit)=0 v(xarray.xcell2_12.bitb)={vdd} v(xarray.xcell2_13.bit)=0 v(xarray.xcell2_13.bitb)={vdd} v(xarray.xcell2_14.bit)=0 v(xarray.xcell2_14.bitb)={vdd} v(xarray.xcell2_15.bit)=0 v(xarray.xcell2_15.bitb)={vdd} v(xarray.xcell2_16.bit)=0 v(xarray.xcell2_16.bitb)={vdd}
.ic v(xarray.xcell3_1.bit)=0 v(xarray.xcell3_1.bitb)={vdd} v(xarray.xcell3_2.bit)=0 v(xarray.xcell3_2.bitb)={vdd} v(xarray.xcell3_3.bit)=0 v(xarray.xcell3_3.bitb)={vdd} v(xarray.xcell3_4.bit)=0 v(xarray.xcell3_4.bitb)={vdd} v(xarray.xcell3_5.bit)=0 v(xarray.xcell3_5.bitb)={vdd} v(xarray.xcell3_6.bit)=0 v(xarray.xcell3_6.bitb)={vdd} v(xarray.xcell3_7.bit)=0 v(xarray.xcell3_7.bitb)={vdd} v(xarray.xcell3_8.bit)=0 v(xarray.xcell3_8.bitb)={vdd} v(xarray.xcell3_9.bit)=0 v(xarray.xcell3_9.bitb)={vdd} v(xarray.xcell3_10.bit)=0 v(xarray.xcell3_10.bitb)={vdd} v(xarray.xcell3_11.bit)=0 v(xarray.xcell3_11.bitb)={vdd} v(xarray.xcell3_12.bit)=0 v(xarray.xcell3_12.bitb)={vdd} v(xarray.xcell3_13.bit)=0 v(xarray.xcell3_13.bitb)={vdd} v(xarray.xcell3_14.bit)=0 v(xarray.xcell3_14.bitb)={vdd} v(xarray.xcell3_15.bit)=0 v(xarray.xcell3_15.bitb)={vdd} v(xarray.xcell3_16.bit)=0 v(xarray.xcell3_16.bitb)={vdd}
.ic v(xarray.xcell4_1.bit)=0 v(xarray.xcell4_1.bitb)={vdd} v(xarray.xcell4_2.bit)=0 v(xarray.xcell4_2.bitb)={vdd} v(xarray.xcell4_3.bit)=0 v(xarray.xcell4_3.bitb)={vdd} v(xarray.xcell4_4.bit)=0 v(xarray.xcell4_4.bitb)={vdd} v(xarray.xcell4_5.bit)=0 v(xarray.xcell4_5.bitb)={vdd} v(xarray.xcell4_6.bit)=0 v(xarray.xcell4_6.bitb)={vdd} v(xarray.xcell4_7.bit)=0 v(xarray.xcell4_7.bitb)={vdd} v(xarray.xcell4_8.bit)=0 v(xarray.xcell4_8.bitb)={vdd} v(xarray.xcell4_9.bit)=0 v(xarray.xcell4_9.bitb)={vdd} v(xarray.xcell4_10.bit)=0 v(xarray.xcell4_10.bitb)={vdd} v(xarray.xcell4_11.bit)=0 v(xarray.xcell4_11.bitb)={vdd} v(xarray.xcell4_12.bit)=0 v(xarray.xcell4_12.bitb)={vdd} v(xarray.xcell4_13.bit)=0 v(xarray.xcell4_13.bitb)={vdd} v(xarray.xcell4_14.bit)=0 v(xarray.xcell4_14.bitb)={vdd} v(xarray.xcell4_15.bit)=0 v(xarray.xcell4_15.bitb)={vdd} v(xarray.xcell4_16.bit)=0 v(xarray.xcell4_16.bitb)={vdd}
.ic v(xarray.xcell5_1.bit)=0 v(xarray.xcell5_1.bitb)={vdd} v(xarray.xcell5_2.bit)=0 v(xarray.xcell5_2.bitb)={vdd} v(xarray.xcell5_3.bit)=0 v(xarray.xcell5_3.bitb)={vdd} v(xarray.xcell5_4.bit)=0 v(xarray.xcell5_4.bitb)={vdd} v(xarray.xcell5_5.bit)=0 v(xarray.xcell5_5.bitb)={vdd} v(xarray.xcell5_6.bit)=0 v(xarray.xcell5_6.bitb)={vdd} v(xarray.xcell5_7.bit)=0 v(xarray.xcell5_7.bitb)={vdd} v(xarray.xcell5_8.bit)=0 v(xarray.xcell5_8.bitb)={vdd} v(xarray.xcell5_9.bit)=0 v(xarray.xcell5_9.bitb)={vdd} v(xarray.xcell5_10.bit)=0 v(xarray.xcell5_10.bitb)={vdd} v(xarray.xcell5_11.bit)=0 v(xarray.xcell5_11.bitb)={vdd} v(xarray.xcell5_12.bit)=0 v(xarray.xcell5_12.bitb)={vdd} v(xarray.xcell5_13.bit)=0 v(xarray.xcell5_13.bitb)={vdd} v(xarray.xcell5_14.bit)=0 v(xarray.xcell5_14.bitb)={vdd} v(xarray.xcell5_15.bit)=0 v(xarray.xcell5_15.bitb)={vdd} v(xarray.xcell5_16.bit)=0 v(xarray.xcell5_16.bitb)={vdd}
.ic v(xarray.xcell6_1.bit)=0 v(xarray.xcell6_1.bitb)={vdd} v(xarray.xcell6_2.bit)=0 v(xarray.xcell6_2.bitb)={vdd} v(xarray.xcell6_3.bit)=0 v(xarray.xcell6_3.bitb)={vdd} v(xarray.xcell6_4.bit)=0 v(xarray.xcell6_4.bitb)={vdd} v(xarray.xcell6_5.bit)=0 v(xarray.xcell6_5.bitb)={vdd} v(xarray.xcell6_6.bit)=0 v(xarray.xcell6_6.bitb)={vdd} v(xarray.xcell6_7.bit)=0 v(xarray.xcell6_7.bitb)={vdd} v(xarray.xcell6_8.bit)=0 v(xarray.xcell6_8.bitb)={vdd} v(xarray.xcell6_9.bit)=0 v(xarray.xcell6_9.bitb)={vdd} v(xarray.xcell6_10.bit)=0 v(xarray.xcell6_10.bitb)={vdd} v(xarray.xcell6_11.bit)=0 v(xarray.xcell6_11.bitb)={vdd} v(xarray.xcell6_12.bit)=0 v(xarray.xcell6_12.bitb)={vdd} v(xarray.xcell6_13.bit)=0 v(xarray.xcell6_13.bitb)={vdd} v(xarray.xcell6_14.bit)=0 v(xarray.xcell6_14.bitb)={vdd} v(xarray.xcell6_15.bit)=0 v(xarray.xcell6_15.bitb)={vdd} v(xarray.xcell6_16.bit)=0 v(xarray.xcell6_16.bitb)={vdd}
.ic v(xarray.xcell7_1.bit)=0 v(xarray.xcell7_1.bitb)={vdd} v(xarray.xcell7_2.bit)=0 v(xarray.xcell7_2.bitb)={vdd} v(xarray.xcell7_3.bit)=0 v(xarray.xcell7_3.bitb)={vdd} v(xarray.xcell7_4.bit)=0 v(xarray.xcell7_4.bitb)={vdd} v(xarray.xcell7_5.bit)=0 v(xarray.xcell7_5.bitb)={vdd} v(xarray.xcell7_6.bit)=0 v(xarray.xcell7_6.bitb)={vdd} v(xarray.xcell7_7.bit)=0 v(xarray.xcell7_7.bitb)={vdd} v(xarray.xcell7_8.bit)=0 v(xarray.xcell7_8.bitb)={vdd} v(xarray.xcell7_9.bit)=0 v(xarray.xcell7_9.bitb)={vdd} v(xarray.xcell7_10.bit)=0 v(xarray.xcell7_10.bitb)={vdd} v(xarray.xcell7_11.bit)=0 v(xarray.xcell7_11.bitb)={vdd} v(xarray.xcell7_12.bit)=0 v(xarray.xcell7_12.bitb)={vdd} v(xarray.xcell7_13.bit)=0 v(xarray.xcell7_13.bitb)={vdd} v(xarray.xcell7_14.bit)=0 v(xarray.xcell7_14.bitb)={vdd} v(xarray.xcell7_15.bit)=0 v(xarray.xcell7_15.bitb)={vdd} v(xarray.xcell7_16.bit)=0 v(xarray.xcell7_16.bitb)={vdd}
.ic v(xarray.xcell8_1.bit)=0 v(xarray.xcell8_1.bitb)={vdd} v(xarray.xcell8_2.bit)=0 v(xarray.xcell8_2.bitb)={vdd} v(xarray.xcell8_3.bit)=0 v(xarray.xcell8_3.bitb)={vdd} v(xarray.xcell8_4.bit)=0 v(xarray.xcell8_4.bitb)={vdd} v(xarray.xcell8_5.bit)=0 v(xarray.xcell8_5.bitb)={vdd} v(xarray.xcell8_6.bit)=0 v(xarray.xcell8_6.bitb)={vdd} v(xarray.xcell8_7.bit)=0 v(xarray.xcell8_7.bitb)={vdd} v(xarray.xcell8_8.bit)=0 v(xarray.xcell8_8.bitb)={vdd} v(xarray.xcell8_9.bit)=0 v(xarray.xcell8_9.bitb)={vdd} v(xarray.xcell8_10.bit)=0 v(xarray.xcell8_10.bitb)={vdd} v(xarray.xcell8_11.bit)=0 v(xarray.xcell8_11.bitb)={vdd} v(xarray.xcell8_12.bit)=0 v(xarray.xcell8_12.bitb)={vdd} v(xarray.xcell8_13.bit)=0 v(xarray.xcell8_13.bitb)={vdd} v(xarray.xcell8_14.bit)=0 v(xarray.xcell8_14.bitb)={vdd} v(xarray.xcell8_15.bit)=0 v(xarray.xcell8_15.bitb)={vdd} v(xarray.xcell8_16.bit)=0 v(xarray.xcell8_16.bitb)={vdd}

.control
save i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7) i(vcol8) i(vcol9) i(vcol10) i(vcol11) i(vcol12) i(vcol13) i(vcol14) i(vcol15) i(vcol16)
tran 10n 2.86e-05 0 100n

* note where the transient stopped
* linearize fills the whole requested span even after an aborted run, so the run's own last
* time point decides.
set complete = 0
if time[length(time) - 1] >= 2.859e-05
  set complete = 1
end

* resample the column currents on the 10 ns grid
linearize i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7) i(vcol8) i(vcol9) i(vcol10) i(vcol11) i(vcol12) i(vcol13) i(vcol14) i(vcol15) i(vcol16)

* list the expected bits of sixteen slots by sixteen columns
compose part0 values 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0
compose part1 values 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0
compose part2 values 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1
compose part3 values 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 1 0 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 1


* list the slot and baseline windows
* Each baseline window closes a 2 us wait with every channel at 10 nA after a write.
compose starts values 370 520 670 820 970 1120 1270 1420 1780 1930 2080 2230 2380 2530 2680 2830
compose bases values 220 1630
let errors = 0
let ones_min = 1
let zeros_max = -1
let half = 62.5n

* compare every column with half a full-scale copy above its baseline
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  echo "memory: reading slot $k"
  let phase = 0
  if $k > 7
    let phase = 1
  end
  let basefirst = bases[phase]
  let baselast = basefirst + 30
  let first = starts[$k]
  let last = first + 30
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let icol = -i(vcol$n)
    let q = mean(icol[$&first,$&last]) - mean(icol[$&basefirst,$&baselast])
    let index = $k * 16 + $n - 1
    let bit = 0
    if q > half
      let bit = 1
    end
    let want = 0
    if index < 64
      let want = part0[index]
    end
    if index >= 64 & index < 128
      let want = part1[index - 64]
    end
    if index >= 128 & index < 192
      let want = part2[index - 128]
    end
    if index >= 192 & index < 256
      let want = part3[index - 192]
    end
    if bit <> want
      let errors = errors + 1
    end
    if want = 1 & q < ones_min
      let ones_min = q
    end
    if want = 0 & q > zeros_max
      let zeros_max = q
    end
  end
end

* print the count and the margins only after a complete transient
let ones_na = ones_min * 1e9
let zeros_na = zeros_max * 1e9
if $complete = 1
  echo "bit_errors = $&errors"
  echo "ones_min_na = $&ones_na"
  echo "zeros_max_na = $&zeros_na"
else
  echo "memory: transient stopped early, no figure printed"
end
rusage time
.endc
.end
