* mirror cascode bias
.subckt casc_bias VDD VSS NBC PBC CASN

* copy the bias current
xsource CASN PBC VDD VDD sg13_hv_pmos w=4u l=2u ; one PBC reference, 1 uA

* build the replica
* The cascode replica carries the full-scale channel current, and the device under it shares its gate
* and runs in triode. Its drop tracks the threshold and stays at 0.245 to 0.263 V over the corners,
* where a resistor moved from 0.17 to 0.33 V.
xcascode CASN CASN drop VSS sg13_hv_nmos w=1u l=1u m=8 ; channel cascode at full scale
xdrop drop CASN VSS VSS sg13_hv_nmos w=1u l=4.5u ; length sets the 0.25 V drop at 1 uA

* decouple the gate line
xdecap CASN VSS cap_cmim w=20u l=20u ; 0.6 pF holds CASN while the columns switch
.ends casc_bias
