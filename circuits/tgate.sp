* Transmission gate
.subckt tgate A B ON ONB VDD VSS wn=1u wp=2u

* minimum L, widths set by each instance
xn A ON B VSS sg13_hv_nmos w={wn} l=0.45u
xp A ONB B VDD sg13_hv_pmos w={wp} l=0.45u
.ends
