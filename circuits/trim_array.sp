* Binary trim capacitors of C2
.subckt trim_array SUM C2O TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* bit capacitors, 10 fF (1 % of C2) a unit, top plate on the summing node
* Sides are sized with the kit's sidewall term of 0.04 fF/um, so each bit is a true binary weight.
xcap0 SUM bit0 cap_cmim w=2.53u l=2.53u
xcap1 SUM bit1 cap_cmim w=3.60u l=3.60u
xcap2 SUM bit2 cap_cmim w=5.11u l=5.11u
xcap3 SUM bit3 cap_cmim w=7.25u l=7.25u
xcap4 SUM bit4 cap_cmim w=10.27u l=10.27u

* code inverters, static, minimum size
xinvn0 trimb0 TRIM0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xinvp0 trimb0 TRIM0 VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xinvn1 trimb1 TRIM1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xinvp1 trimb1 TRIM1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xinvn2 trimb2 TRIM2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xinvp2 trimb2 TRIM2 VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xinvn3 trimb3 TRIM3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xinvp3 trimb3 TRIM3 VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xinvn4 trimb4 TRIM4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xinvp4 trimb4 TRIM4 VDD VDD sg13_hv_pmos w=1.2u l=0.45u

* bit to C2 output plate when set, else to VSS
* An unset bit holds its plate on quiet VSS rather than REF, to keep its charge off REF.
* The switches are static, so they only need an on-resistance far below 1/(2 pi 100 MHz 160 fF).
xonn0 bit0 TRIM0 C2O VSS sg13_hv_nmos w=1u l=0.45u
xonp0 bit0 trimb0 C2O VDD sg13_hv_pmos w=2u l=0.45u
xoffn0 bit0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u
xonn1 bit1 TRIM1 C2O VSS sg13_hv_nmos w=1u l=0.45u
xonp1 bit1 trimb1 C2O VDD sg13_hv_pmos w=2u l=0.45u
xoffn1 bit1 trimb1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xonn2 bit2 TRIM2 C2O VSS sg13_hv_nmos w=1u l=0.45u
xonp2 bit2 trimb2 C2O VDD sg13_hv_pmos w=2u l=0.45u
xoffn2 bit2 trimb2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xonn3 bit3 TRIM3 C2O VSS sg13_hv_nmos w=1u l=0.45u
xonp3 bit3 trimb3 C2O VDD sg13_hv_pmos w=2u l=0.45u
xoffn3 bit3 trimb3 VSS VSS sg13_hv_nmos w=1u l=0.45u
xonn4 bit4 TRIM4 C2O VSS sg13_hv_nmos w=1u l=0.45u
xonp4 bit4 trimb4 C2O VDD sg13_hv_pmos w=2u l=0.45u
xoffn4 bit4 trimb4 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
