* Phase line driver
.subckt pdrv IN OUT VHI VSS wn1=1u wp1=2u wn2=2u wp2=4u

* The defaults suit a switch line of a few tens of fF, and heavy lines pass their own sizes.
xpren mid IN VSS VSS sg13_hv_nmos w={wn1} l=0.45u
xprep mid IN VHI VHI sg13_hv_pmos w={wp1} l=0.45u
xoutn OUT mid VSS VSS sg13_hv_nmos w={wn2} l=0.45u
xoutp OUT mid VHI VHI sg13_hv_pmos w={wp2} l=0.45u
.ends
