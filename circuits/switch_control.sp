* Break-before-make switch control
.subckt switch_control A B ON ONB VDD VSS

* late copies of both inputs
xlatea A alate VDD VSS delay_buffer
xlateb B blate VDD VSS delay_buffer

* four-input NAND, so ON rises late and falls at once
xnanda ONB A n1 VSS sg13_hv_nmos w=2u l=0.45u
xnandal n1 alate n2 VSS sg13_hv_nmos w=2u l=0.45u
xnandb n2 B n3 VSS sg13_hv_nmos w=2u l=0.45u
xnandbl n3 blate VSS VSS sg13_hv_nmos w=2u l=0.45u
xpulla ONB A VDD VDD sg13_hv_pmos w=1u l=0.45u
xpullal ONB alate VDD VDD sg13_hv_pmos w=1u l=0.45u
xpullb ONB B VDD VDD sg13_hv_pmos w=1u l=0.45u
xpullbl ONB blate VDD VDD sg13_hv_pmos w=1u l=0.45u

* output inverter
xoutn ON ONB VSS VSS sg13_hv_nmos w=1u l=0.45u
xoutp ON ONB VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends
