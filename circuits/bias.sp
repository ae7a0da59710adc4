* Bias distribution
.subckt bias VDD VSS VGG IBC IBO NBC PBC NBO PBO REF

* IBC reference and its pMOS line
xnc IBC IBC VSS VSS sg13_hv_nmos w=2u l=2u      $ the IBC pin is the 1 uA reference diode
xrnc IBC NBC VSS rhigh w=0.5u l=20u              $ 55 kOhm with 150 fF filters the line against switching kicks
xnc2 PBC NBC VSS VSS sg13_hv_nmos w=2u l=2u
xpc PBC PBC VDD VDD sg13_hv_pmos w=4u l=2u      $ pMOS reference diode at 1 uA
xcnc NBC VSS cap_cmim w=10u l=10u                
xcpc VDD PBC cap_cmim w=10u l=10u

* IBO reference and its pMOS line
xno IBO IBO VSS VSS sg13_hv_nmos w=2u l=2u
xrno IBO NBO VSS rhigh w=0.5u l=20u
xno2 PBO NBO VSS VSS sg13_hv_nmos w=2u l=2u
xpo PBO PBO VDD VDD sg13_hv_pmos w=4u l=2u
xcno NBO VSS cap_cmim w=10u l=10u
xcpo VDD PBO cap_cmim w=10u l=10u

* REF divider
xrr1 VDD REF VSS rhigh w=0.5u l=150u             $ about 0.41 MOhm a leg, 4 uA from 3.3 V, 4 to 6 us with the 20 pF
xrr2 REF VSS VSS rhigh w=0.5u l=150u
xcref REF VSS cap_cmim w=115u l=115u             $ 20 pF

* VGG decoupling for the transfer-gate drivers
xcvgg VGG VSS cap_cmim w=115u l=115u
.ends
