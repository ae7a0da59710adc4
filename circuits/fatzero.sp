* Fat zero source
.subckt fatzero BKT P3 P3B NBC PBC VDD VSS

* 4 uA sink
XMunit1 SINK NBC VSS VSS sg13_hv_nmos w=2u l=2u      $ copies of the NBC diode, 1 uA each
XMunit2 SINK NBC VSS VSS sg13_hv_nmos w=2u l=2u
XMunit3 SINK NBC VSS VSS sg13_hv_nmos w=2u l=2u
XMunit4 SINK NBC VSS VSS sg13_hv_nmos w=2u l=2u

* error amplifier
XMload GATE PBC VDD VDD sg13_hv_pmos w=4u l=2u       $ 1 uA, one copy of the PBC diode
XMamp GATE SINK SOURCE VSS sg13_hv_nmos w=8u l=2u    $ as in the conveyor, holds the unit drains near the diode's VGS
XRdegen SOURCE VSS VSS rhigh w=0.5u l=30u            $ about 100 kOhm
XMcomp VSS GATE VSS VSS sg13_hv_nmos w=10u l=10u     $ 0.5 pF is enough, the sink node is small

* cascode
XMcasc OUT GATE SINK VSS sg13_hv_nmos w=0.6u l=2u    $ narrow for a small output node at 4 uA

* output steering
* The steering is the conveyor's, squared up locally on P3. P3B is not used.
XMinvp STEER P3 VDD VDD sg13_hv_pmos w=0.6u l=0.45u  $ minimum inverter
XMinvn STEER P3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMrest VDD STEER OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum follower to VDD
XMtake OUT STEER BKT VDD sg13_hv_pmos w=0.3u l=0.45u $ minimum, its junction is part of the shared node
Xwire OUT VSS cparasitic c=1f                        $ short run to the switch at A1

.ends
