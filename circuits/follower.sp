* Output bucket follower
.subckt follower OB FOL PBF VDD VSS

* bias source, 12 uA (12x the PBF reference), slews C1 at 6 V/us
xsource FOL PBF VDD VDD sg13_hv_pmos w=48u l=2u

* follower with its well at the source for a gain of 0.998
xfollow VSS OB FOL FOL sg13_hv_pmos w=20u l=1u
.ends
