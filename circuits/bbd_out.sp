* Output bucket and sink
.subckt bbd_out OB P2 T1 VSH VDD VSS

* output bucket, boosted by P2
XCplate OB P2 cap_cmim w=36.5u l=36.5u               $ 2 pF
XCground OB VSS cap_cmim w=36.5u l=36.5u             $ 2 pF
Xwire OB VSS cparasitic c=5f

* sink tetrode, refills OB to VR from VDD
XMtransfer MID T1 OB VSS sg13_hv_nmos w=40u l=1u     $ as in the stages, so OB rests at the line's VR
XMshield VDD VSH MID VSS sg13_hv_nmos w=20u l=1u      $ as in the stages

.ends
