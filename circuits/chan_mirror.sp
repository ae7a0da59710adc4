* channel input mirror
.subckt chan_mirror IIN G CASN VSS

* tie the pin to the gate line
* A short silicided link stands for the metal between the pin and the gate line.
xlink IIN G VSS rsil w=1u l=0.5u ; a few ohms

* cascode the input
xcascode IIN CASN src VSS sg13_hv_nmos w=1u l=1u m=8 ; eight cell cascodes, so the units see the cells' Vds

* sink the input in eight units
xunit1 src G VSS VSS sg13_hv_nmos w=1u l=4u ; same as the cell unit, 125 nA each at full scale
xunit2 src G VSS VSS sg13_hv_nmos w=1u l=4u ; each unit its own instance for its own mismatch
xunit3 src G VSS VSS sg13_hv_nmos w=1u l=4u
xunit4 src G VSS VSS sg13_hv_nmos w=1u l=4u
xunit5 src G VSS VSS sg13_hv_nmos w=1u l=4u
xunit6 src G VSS VSS sg13_hv_nmos w=1u l=4u
xunit7 src G VSS VSS sg13_hv_nmos w=1u l=4u
xunit8 src G VSS VSS sg13_hv_nmos w=1u l=4u
.ends chan_mirror
