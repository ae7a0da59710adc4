* Differencer switches and capacitors
.subckt diff_network OB SUM OUT REF RST RSTB RSTR RSTRB SMP SMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PBF VDD VSS

* follower and sampler
xfollow OB follow PBF VDD VSS follower
xsampler follow plate SMP SMPB VDD VSS tgate wn=2u wp=4u

* C1 and C2 with its trim, bottom plates on the driven side
* C1 is C2 times 2 over the follower gain
xc1 SUM plate cap_cmim w=36.48u l=36.48u
* fixed 84 % of C2, the trim array adds 0 to 31 %
xc2 SUM c2out cap_cmim w=23.61u l=23.61u
xtrim SUM c2out TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim_array

* reset switch
* The pMOS is 2.5 times the nMOS so that their channel charges cancel on the summing node at REF.
* Its residue is a fixed offset at OUT, about 0.4 mV for each 0.5 um of pMOS width.
xreset OUT SUM RST RSTB VDD VSS tgate wn=1.5u wp=3.75u

* C2 output plate to OUT, and to REF in tick 1 only
* In tick 0 the plate stays on OUT while RST shorts OUT to the summing node, so C2 loses the previous
* output's charge into the OTA and not into REF. REF then supplies only C2 times the offset.
* Each plate switch closes about 10 ns after the other has opened. Without the gap the plate
* shorts OUT onto REF at the tick edges and kicks REF by several mV.
xcontrolout RSTRB VDD toout tooutb VDD VSS switch_control
xcontrolref RSTR RST toref torefb VDD VSS switch_control
* The switch to OUT is wide to keep its pole with C2 far above the loop crossover.
* The REF switch is small, since each opening kicks REF through its channel charge.
xtoout c2out OUT toout tooutb VDD VSS tgate wn=4u wp=8u
xtoref c2out REF toref torefb VDD VSS tgate wn=1u wp=2u

* estimated wire loads
xwiresum SUM VSS cparasitic c=5f
xwireplate plate VSS cparasitic c=10f
xwirefollow follow VSS cparasitic c=10f
xwirec2 c2out VSS cparasitic c=10f
xwireout OUT VSS cparasitic c=20f
.ends
