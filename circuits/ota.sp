* Folded-cascode OTA
.subckt ota INP INN OUT NBO PBO VDD VSS

* tail and input pair
* 14 uA tail, 14x the PBO reference
xtail tail PBO VDD VDD sg13_hv_pmos w=56u l=2u
* wide pair in weak inversion for gm, well at the tail to avoid body effect
xinp fold1 INP tail tail sg13_hv_pmos w=80u l=1u
xinn fold2 INN tail tail sg13_hv_pmos w=80u l=1u

* folding sinks and nMOS cascodes
* 12 uA each, 12x the NBO reference, leaving 5 uA in each cascode branch
xsink1 fold1 NBO VSS VSS sg13_hv_nmos w=24u l=2u
xsink2 fold2 NBO VSS VSS sg13_hv_nmos w=24u l=2u
* long L for output resistance, 5 uA each
xcasn1 mirror casn fold1 VSS sg13_hv_nmos w=20u l=2u
xcasn2 OUT casn fold2 VSS sg13_hv_nmos w=20u l=2u

* low-voltage cascode mirror load
* short L keeps the mirror pole far above the loop crossover
xtop1 top1 mirror VDD VDD sg13_hv_pmos w=16u l=1u
xtop2 top2 mirror VDD VDD sg13_hv_pmos w=16u l=1u
xcasp1 mirror casp top1 VDD sg13_hv_pmos w=32u l=2u
xcasp2 OUT casp top2 VDD sg13_hv_pmos w=32u l=2u

* cascode bias branches, 1 uA each
xbiasn casn PBO VDD VDD sg13_hv_pmos w=4u l=2u
* weak diode puts the sinks at about 0.28 V Vds
xdiodn casn casn VSS VSS sg13_hv_nmos w=1u l=8u
xbiasp casp NBO VSS VSS sg13_hv_nmos w=2u l=2u
* weak diode puts the top devices at about 0.25 V Vds
xdiodp casp casp VDD VDD sg13_hv_pmos w=1u l=3u
.ends
