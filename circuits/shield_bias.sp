* Shield gate bias
.subckt shield_bias VDD VSS VGG NBC PBC VSH

* follower from VGG
XMfollow VDD VGG SHIFT VSS sg13_hv_nmos w=10u l=1u   $ wide, for a small gate-source drop

* 3 uA sink under the follower
XMsink1 SHIFT NBC VSS VSS sg13_hv_nmos w=2u l=2u     $ copies of the NBC diode, 1 uA each
XMsink2 SHIFT NBC VSS VSS sg13_hv_nmos w=2u l=2u
XMsink3 SHIFT NBC VSS VSS sg13_hv_nmos w=2u l=2u

* diode back up to VSH
XMfeed1 VSH PBC VDD VDD sg13_hv_pmos w=4u l=2u       $ copies of the PBC diode, 2 uA together
XMfeed2 VSH PBC VDD VDD sg13_hv_pmos w=4u l=2u
XMlift VSH VSH SHIFT VSS sg13_hv_nmos w=2u l=4u      $ narrow and long, its drop is the follower's plus 0.3 V

* decouple VSH
* The plate boosts kick VSH through the shield gates, and any kick that depends on
* the packets moves VR in every stage at once.
XMdecap VSS VSH VSS VSS sg13_hv_nmos w=46u l=46u     $ about 10 pF of gate

.ends
