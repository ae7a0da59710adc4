* Bias distribution
.subckt bias VDD VSS VGG IBC IBO NBC PBC NBO PBO PBF REF

* IBC reference and its pMOS line
xnc IBC IBC VSS VSS sg13_hv_nmos w=2u l=2u      $ the IBC pin is the 1 uA reference diode
xrnc IBC NBC VSS rhigh w=0.5u l=20u              $ 55 kOhm with 150 fF filters the line against switching kicks
xnc2 PBC NBC VSS VSS sg13_hv_nmos w=2u l=2u
xpc PBC PBC VDD VDD sg13_hv_pmos w=4u l=2u      $ pMOS reference diode at 1 uA
xcnc NBC VSS cap_cmim w=10u l=10u                
xcpc VDD PBC cap_cmim w=10u l=10u

* IBO reference and the OTA's pMOS line
xno IBO IBO VSS VSS sg13_hv_nmos w=2u l=2u
xrno IBO reference VSS rhigh w=0.5u l=20u
xno2 PBO reference VSS VSS sg13_hv_nmos w=2u l=2u
xpo PBO PBO VDD VDD sg13_hv_pmos w=4u l=2u
xcno reference VSS cap_cmim w=10u l=10u
xcpo VDD PBO cap_cmim w=10u l=10u

* follower pMOS line
* The follower's source has a line of its own, because a reset that slews the OTA kicks the
* OTA's bias lines by 10 to 20 mV, and on a shared line the follower carried that onto C1.
xno3 PBF reference VSS VSS sg13_hv_nmos w=2u l=2u   $ 1 uA, a second copy of IBO
xpf PBF PBF VDD VDD sg13_hv_pmos w=4u l=2u          $ matches xpo, so the follower keeps its 12 uA
xcpf VDD PBF cap_cmim w=10u l=10u

* OTA nMOS line
* The OTA's sinks get a diode of their own, fed from PBO, so their kicks stay off the IBO gate line
* that the follower's line copies. Keep the filter resistor, because without it the REF-settling
* testbench found no operating point.
xpo2 sink_diode PBO VDD VDD sg13_hv_pmos w=4u l=2u     $ 1 uA, matches xpo
xno4 sink_diode sink_diode VSS VSS sg13_hv_nmos w=2u l=2u   $ matches xno, NBO sits 8.5 mV above IBO (tt)
xrno2 sink_diode NBO VSS rhigh w=0.5u l=20u
xcno2 NBO VSS cap_cmim w=10u l=10u

* REF divider
xrr1 VDD REF VSS rhigh w=0.5u l=150u             $ about 0.41 MOhm a leg, 4 uA from 3.3 V, 4 to 6 us with the 20 pF
xrr2 REF VSS VSS rhigh w=0.5u l=150u
xcref REF VSS cap_cmim w=115u l=115u             $ 20 pF

* VGG decoupling for the transfer-gate drivers
xcvgg VGG VSS cap_cmim w=115u l=115u
.ends
