* Core to VGG level shifter
.subckt gshift IN OUT VDDD VGG VDD VSS

* input inverter on VDDD
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u
* wide pMOS because its gate sees only VDDD
xinvp inb IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u

* cross-coupled latch on VGG
* The load wells sit at VDD, which raises their threshold and weakens the pull-up,
* so the loads can be shorter than in the VDD shifter.
xdownset latchb IN VSS VSS sg13_hv_nmos w=2u l=0.45u
xdownclear latch inb VSS VSS sg13_hv_nmos w=2u l=0.45u
xupset latchb latch VGG VDD sg13_hv_pmos w=0.5u l=2u
xupclear latch latchb VGG VDD sg13_hv_pmos w=0.5u l=2u

* output inverter on VGG, drives one pdrv input
xoutn OUT latchb VSS VSS sg13_hv_nmos w=1u l=0.45u
xoutp OUT latchb VGG VGG sg13_hv_pmos w=2u l=0.45u
.ends
