* Correlated double-sampling differencer

* The switches and capacitors sit in their own file, so the OTA testbench can open the
* loop at the amplifier input while it uses the same network.
.include diff_network.sp

.subckt differencer OB OUT REF RST RSTB RSTR RSTRB SMP SMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NBO PBO PBF VDD VSS
xnetwork OB sum OUT REF RST RSTB RSTR RSTRB SMP SMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PBF VDD VSS diff_network
xamp REF sum OUT NBO PBO VDD VSS ota
.ends
