* Phase and switch drivers
.subckt phase_drivers PHI1D PHI2D PHI3D RSTD RSTRD SMPD TG1D TG2D P1 P2 T1 T2 P3 P3B RST RSTB RSTR RSTRB SMP SMPB VDDD VGG VDD VSS

* plate lines
* About 17 pF of plates in series with their buckets, so a 12/30 um final stage gives 8 to 10 ns edges.
xshift1 PHI1D phi1 phi1b VDDD VDD VSS lshift
xdrive1 phi1 P1 VDD VSS pdrv wn1=2u wp1=5u wn2=12u wp2=30u
xshift2 PHI2D phi2 phi2b VDDD VDD VSS lshift
xdrive2 phi2 P2 VDD VSS pdrv wn1=2u wp1=5u wn2=12u wp2=30u

* transfer-gate lines on VGG
* The lines are light, so a 3/8 um final stage is enough. Each rising edge draws about 0.8 pC
* from the VGG decoupling, a 40 mV dip that recovers in about 200 ns.
xshiftt1 TG1D tg1 VDDD VGG VDD VSS gshift
xdrivet1 tg1 T1 VGG VSS pdrv wn1=1u wp1=2u wn2=3u wp2=8u
xshiftt2 TG2D tg2 VDDD VGG VDD VSS gshift
xdrivet2 tg2 T2 VGG VSS pdrv wn1=1u wp1=2u wn2=3u wp2=8u

* conveyor switch pair, 17 gates of about 5 fF on each line
xshift3 PHI3D phi3 phi3b VDDD VDD VSS lshift
xdrive3 phi3 P3 VDD VSS pdrv wn1=1u wp1=2u wn2=2u wp2=5u
xdrive3b phi3b P3B VDD VSS pdrv wn1=1u wp1=2u wn2=2u wp2=5u

* differencer switches, tens of fF each, default driver sizes
xshiftr RSTD reset resetb VDDD VDD VSS lshift
xdriver reset RST VDD VSS pdrv
xdriverb resetb RSTB VDD VSS pdrv
xshifta RSTRD resetr resetrb VDDD VDD VSS lshift
xdrivea resetr RSTR VDD VSS pdrv
xdriveab resetrb RSTRB VDD VSS pdrv
xshifts SMPD sample sampleb VDDD VDD VSS lshift
xdrives sample SMP VDD VSS pdrv
xdrivesb sampleb SMPB VDD VSS pdrv

* estimated wire loads along the line
xwirep1 P1 VSS cparasitic c=300f
xwirep2 P2 VSS cparasitic c=300f
xwiret1 T1 VSS cparasitic c=100f
xwiret2 T2 VSS cparasitic c=100f
xwirep3 P3 VSS cparasitic c=100f
xwirep3b P3B VSS cparasitic c=100f
xwirerst RST VSS cparasitic c=20f
xwirerstb RSTB VSS cparasitic c=20f
xwirerstr RSTR VSS cparasitic c=20f
xwirerstrb RSTRB VSS cparasitic c=20f
xwiresmp SMP VSS cparasitic c=20f
xwiresmpb SMPB VSS cparasitic c=20f
.ends
