* template cell
.subckt template_cell COL G CASN WL BL BLB VDD VSS

* copy the gate line
xunit src G VSS VSS sg13_hv_nmos w=1u l=4u ; 4 um2 at gm/Id 13.5 gives about 5 % copy sigma, light enough for G to settle
xcascode top CASN src VSS sg13_hv_nmos w=1u l=1u ; density of the bias replica, so src sits at its 0.25 V

* steer the copy
xtocol COL bit top VSS sg13_hv_nmos w=0.5u l=0.45u ; gate at VDD, mV drop at 125 nA, small junction on COL
xtovdd VDD bitb top VSS sg13_hv_nmos w=0.5u l=0.45u ; same as the column switch

* hold the bit
xloadp bit bitb VDD VDD sg13_hv_pmos w=0.3u l=1u ; weak load that the access device overpowers through 2 kOhm
xdrvn bit bitb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; the cell is never read through BL, so no read ratio
xloadpb bitb bit VDD VDD sg13_hv_pmos w=0.3u l=1u ; weak load, as above
xdrvnb bitb bit VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as above

* connect the bit lines
xaccess BL WL bit VSS sg13_hv_nmos w=0.6u l=0.45u ; about ten times the load pMOS
xaccessb BLB WL bitb VSS sg13_hv_nmos w=0.6u l=0.45u ; as above
.ends template_cell
