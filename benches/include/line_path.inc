* Line path of the macro with empty columns

* Bias lines
xbias vdd 0 vgg ibc ibo nbc pbc nbo pbo pbf ref bias
xshield vdd 0 vgg nbc pbc vsh shield_bias

* Empty columns, their conveyors and the fat zero
* The template array and the channel mirrors are left out, because they carry no current at zero
* input.
xwire1 col1 0 column_wire
xconveyor1 col1 a1 p3 p3b nbc pbc vdd 0 conveyor
xwire2 col2 0 column_wire
xconveyor2 col2 a2 p3 p3b nbc pbc vdd 0 conveyor
xwire3 col3 0 column_wire
xconveyor3 col3 a3 p3 p3b nbc pbc vdd 0 conveyor
xwire4 col4 0 column_wire
xconveyor4 col4 a4 p3 p3b nbc pbc vdd 0 conveyor
xwire5 col5 0 column_wire
xconveyor5 col5 a5 p3 p3b nbc pbc vdd 0 conveyor
xwire6 col6 0 column_wire
xconveyor6 col6 a6 p3 p3b nbc pbc vdd 0 conveyor
xwire7 col7 0 column_wire
xconveyor7 col7 a7 p3 p3b nbc pbc vdd 0 conveyor
xwire8 col8 0 column_wire
xconveyor8 col8 a8 p3 p3b nbc pbc vdd 0 conveyor
xwire9 col9 0 column_wire
xconveyor9 col9 a9 p3 p3b nbc pbc vdd 0 conveyor
xwire10 col10 0 column_wire
xconveyor10 col10 a10 p3 p3b nbc pbc vdd 0 conveyor
xwire11 col11 0 column_wire
xconveyor11 col11 a11 p3 p3b nbc pbc vdd 0 conveyor
xwire12 col12 0 column_wire
xconveyor12 col12 a12 p3 p3b nbc pbc vdd 0 conveyor
xwire13 col13 0 column_wire
xconveyor13 col13 a13 p3 p3b nbc pbc vdd 0 conveyor
xwire14 col14 0 column_wire
xconveyor14 col14 a14 p3 p3b nbc pbc vdd 0 conveyor
xwire15 col15 0 column_wire
xconveyor15 col15 a15 p3 p3b nbc pbc vdd 0 conveyor
xwire16 col16 0 column_wire
xconveyor16 col16 a16 p3 p3b nbc pbc vdd 0 conveyor
xfatzero a1 p3 p3b nbc pbc vdd 0 fatzero

* Line, differencer at trim code 16, and phase drivers
xline a1 a2 a3 a4 a5 a6 a7 a8 a9 a10
+ a11 a12 a13 a14 a15 a16 ob p1 p2 t1
+ t2 vsh vdd 0 bbd_line
xdifferencer ob out ref rst rstb rstr rstrb smp smpb 0 0 0 0 vdd nbo pbo pbf vdd 0 differencer
xdrivers phi1d phi2d phi3d rstd rstrd smpd tg1d tg2d p1 p2 t1 t2 p3 p3b rst rstb rstr rstrb smp smpb
+ vddd vgg vdd 0 phase_drivers
cout out 0 2p
