* Bucket-brigade line
.subckt bbd_line A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 OB P1 P2 T1 T2 VSH VDD VSS

* stages
* B1 has no input and is tied to VDD with its plate at VSS, so its tetrode
* stays off in operation and fills A1 during the clear. A floating B1 would
* creep up by a few mV a bin and drag a drifting pedestal into A1.
xstage1 VDD A1 B2 P1 VSS T1 T2 VSH VSS bbd_stage
xstage2 B2 A2 B3 P1 P2 T1 T2 VSH VSS bbd_stage
xstage3 B3 A3 B4 P1 P2 T1 T2 VSH VSS bbd_stage
xstage4 B4 A4 B5 P1 P2 T1 T2 VSH VSS bbd_stage
xstage5 B5 A5 B6 P1 P2 T1 T2 VSH VSS bbd_stage
xstage6 B6 A6 B7 P1 P2 T1 T2 VSH VSS bbd_stage
xstage7 B7 A7 B8 P1 P2 T1 T2 VSH VSS bbd_stage
xstage8 B8 A8 B9 P1 P2 T1 T2 VSH VSS bbd_stage
xstage9 B9 A9 B10 P1 P2 T1 T2 VSH VSS bbd_stage
xstage10 B10 A10 B11 P1 P2 T1 T2 VSH VSS bbd_stage
xstage11 B11 A11 B12 P1 P2 T1 T2 VSH VSS bbd_stage
xstage12 B12 A12 B13 P1 P2 T1 T2 VSH VSS bbd_stage
xstage13 B13 A13 B14 P1 P2 T1 T2 VSH VSS bbd_stage
xstage14 B14 A14 B15 P1 P2 T1 T2 VSH VSS bbd_stage
xstage15 B15 A15 B16 P1 P2 T1 T2 VSH VSS bbd_stage
xstage16 B16 A16 OB P1 P2 T1 T2 VSH VSS bbd_stage

* output bucket
xout OB P2 T1 VSH VDD VSS bbd_out

* line wires along the 16 stages
* About 2.6 mm of plate, gate and shield line at 0.12 fF/um.
xwire_p1 P1 VSS cparasitic c=0.3p
xwire_p2 P2 VSS cparasitic c=0.3p
xwire_t1 T1 VSS cparasitic c=0.3p
xwire_t2 T2 VSS cparasitic c=0.3p
xwire_vsh VSH VSS cparasitic c=0.3p
.ends bbd_line
