* hound-correlator macro
.subckt hound_correlator VDD VSS VDDD VGG IBC IBO IIN0 IIN1 IIN2 IIN3
+ IIN4 IIN5 IIN6 IIN7 WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1
+ BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11
+ BLB12 BLB13 BLB14 BLB15 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT
+ REF PHI1D PHI2D PHI3D RSTD RSTRD SMPD TG1D TG2D

* Bias lines
xbias VDD VSS VGG IBC IBO NBC PBC NBO PBO PBF REF bias
xcascode VDD VSS NBC PBC CASN casc_bias
xshield VDD VSS VGG NBC PBC VSH shield_bias

* Channel input mirrors
xchannel1 IIN0 G1 CASN VSS chan_mirror
xchannel2 IIN1 G2 CASN VSS chan_mirror
xchannel3 IIN2 G3 CASN VSS chan_mirror
xchannel4 IIN3 G4 CASN VSS chan_mirror
xchannel5 IIN4 G5 CASN VSS chan_mirror
xchannel6 IIN5 G6 CASN VSS chan_mirror
xchannel7 IIN6 G7 CASN VSS chan_mirror
xchannel8 IIN7 G8 CASN VSS chan_mirror

* Template array
xarray G1 G2 G3 G4 G5 G6 G7 G8 CASN COL1
+ COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11
+ COL12 COL13 COL14 COL15 COL16 WL0 WL1 WL2 WL3 WL4
+ WL5 WL6 WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6
+ BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0
+ BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10
+ BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS template_array

* Column conveyors and the fat zero
xconveyor1 COL1 A1 P3 P3B NBC PBC VDD VSS conveyor
xconveyor2 COL2 A2 P3 P3B NBC PBC VDD VSS conveyor
xconveyor3 COL3 A3 P3 P3B NBC PBC VDD VSS conveyor
xconveyor4 COL4 A4 P3 P3B NBC PBC VDD VSS conveyor
xconveyor5 COL5 A5 P3 P3B NBC PBC VDD VSS conveyor
xconveyor6 COL6 A6 P3 P3B NBC PBC VDD VSS conveyor
xconveyor7 COL7 A7 P3 P3B NBC PBC VDD VSS conveyor
xconveyor8 COL8 A8 P3 P3B NBC PBC VDD VSS conveyor
xconveyor9 COL9 A9 P3 P3B NBC PBC VDD VSS conveyor
xconveyor10 COL10 A10 P3 P3B NBC PBC VDD VSS conveyor
xconveyor11 COL11 A11 P3 P3B NBC PBC VDD VSS conveyor
xconveyor12 COL12 A12 P3 P3B NBC PBC VDD VSS conveyor
xconveyor13 COL13 A13 P3 P3B NBC PBC VDD VSS conveyor
xconveyor14 COL14 A14 P3 P3B NBC PBC VDD VSS conveyor
xconveyor15 COL15 A15 P3 P3B NBC PBC VDD VSS conveyor
xconveyor16 COL16 A16 P3 P3B NBC PBC VDD VSS conveyor
xfatzero A1 P3 P3B NBC PBC VDD VSS fatzero

* Bucket-brigade line
xline A1 A2 A3 A4 A5 A6 A7 A8 A9 A10
+ A11 A12 A13 A14 A15 A16 OB P1 P2 T1
+ T2 VSH VDD VSS bbd_line

* Differencer
xdifferencer OB OUT REF RST RSTB RSTR RSTRB SMP SMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NBO PBO PBF VDD VSS differencer

* Phase drivers
xdrivers PHI1D PHI2D PHI3D RSTD RSTRD SMPD TG1D TG2D P1 P2 T1 T2 P3 P3B RST RSTB RSTR RSTRB SMP SMPB
+ VDDD VGG VDD VSS phase_drivers
.ends
