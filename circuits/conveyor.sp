* Column conveyor
.subckt conveyor COL BKT P3 P3B NBC PBC VDD VSS

* error amplifier
XMload GATE PBC VDD VDD sg13_hv_pmos w=4u l=2u       $ 1 uA, one copy of the PBC diode
XMamp GATE COL SOURCE VSS sg13_hv_nmos w=8u l=2u     $ wide and degenerated for low gm, VCOL near 0.75 V
XRdegen SOURCE VSS VSS rhigh w=0.5u l=30u            $ about 100 kOhm
XMcomp VSS GATE VSS VSS sg13_hv_nmos w=22u l=22u     $ 2.3 pF dominant pole, 60 degrees at 10 nA

* column bleed
* The bleed keeps the cascode awake near zero column current, so the loop recovers
* from a full-scale step within about a bin and the pole at COL stays high. It adds
* 7 fC a bin to every packet alike, so it need not match the reference.
XMbleed COL NBC VSS VSS sg13_hv_nmos w=0.3u l=10u    $ about 28 nA

* cascode
XMcasc OUT GATE COL VSS sg13_hv_nmos w=0.3u l=4u     $ narrow for a small output node, long for output resistance

* output steering
* P3 is squared up locally, so the take window does not follow the bucket level
* through the edge rate of the line. Both devices switch on STEER, and their
* thresholds give break before make. P3B is not used.
XMinvp STEER P3 VDD VDD sg13_hv_pmos w=0.6u l=0.45u  $ minimum inverter, about 1 ns into two small gates
XMinvn STEER P3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMrest VDD STEER OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum, a follower that parks OUT a threshold below VDD
XMtake OUT STEER BKT VDD sg13_hv_pmos w=0.3u l=0.45u $ minimum, its junction is part of the shared node
Xwire OUT VSS cparasitic c=1f                        $ short run to the switch at the bucket

.ends
