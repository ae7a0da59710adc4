* Switch-control delay buffer
.subckt delay_buffer IN OUT VDD VSS

* starved first inverter with a MIM load, about 10 ns
xslown slow IN VSS VSS sg13_hv_nmos w=0.5u l=8u
xslowp slow IN VDD VDD sg13_hv_pmos w=1u l=8u
xslowcap slow VSS cap_cmim w=8u l=8u

* output inverter
xoutn OUT slow VSS VSS sg13_hv_nmos w=1u l=0.45u
xoutp OUT slow VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends
