* Core to VDD level shifter
.subckt lshift IN OUT OUTB VDDD VDD VSS

* input inverter on VDDD
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u
* wide pMOS because its gate sees only VDDD
xinvp inb IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u

* cross-coupled latch
* Long, narrow pMOS loads let the pull-downs win at VDDD 1.08 V against VDD 3.6 V
* with a ratio above 4 in the slow-n, fast-p corner.
xdownset latchb IN VSS VSS sg13_hv_nmos w=2u l=0.45u
xdownclear latch inb VSS VSS sg13_hv_nmos w=2u l=0.45u
xupset latchb latch VDD VDD sg13_hv_pmos w=0.5u l=4u
xupclear latch latchb VDD VDD sg13_hv_pmos w=0.5u l=4u

* output inverters, each drives one pdrv input
xoutn OUT latchb VSS VSS sg13_hv_nmos w=1u l=0.45u
xoutp OUT latchb VDD VDD sg13_hv_pmos w=2u l=0.45u
xoutbn OUTB latch VSS VSS sg13_hv_nmos w=1u l=0.45u
xoutbp OUTB latch VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends
