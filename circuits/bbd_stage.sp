* Bucket-brigade stage
.subckt bbd_stage B A NEXT P1 P2 T1 T2 VSH VSS

* bucket B, boosted by P2
XCb_plate B P2 cap_cmim w=36.5u l=36.5u              $ 2 pF
XCb_ground B VSS cap_cmim w=36.5u l=36.5u            $ 2 pF
Xwire_b B VSS cparasitic c=5f

* bucket A, boosted by P1
XCa_plate A P1 cap_cmim w=36.5u l=36.5u              $ 2 pF
XCa_ground A VSS cap_cmim w=36.5u l=36.5u            $ 2 pF
Xwire_a A VSS cparasitic c=5f

* tetrode B to A
* The increment left behind by a transfer is its end current over its start
* current, and the start is above threshold, so the transfer device is wide.
* Doubling it halves the loss and raises VR by about 11 mV.
XMtransfer_ba MID_BA T1 B VSS sg13_hv_nmos w=40u l=1u $ W/L 40 for about 0.2 % left in 500 ns
XMshield_ba A VSH MID_BA VSS sg13_hv_nmos w=20u l=1u  $ half as wide, less kick on VSH, source near VR + 0.25 V

* tetrode A to NEXT
XMtransfer_an MID_AN T2 A VSS sg13_hv_nmos w=40u l=1u $ as B to A
XMshield_an NEXT VSH MID_AN VSS sg13_hv_nmos w=20u l=1u  $ as B to A

.ends
