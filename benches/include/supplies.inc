* Supplies, bias pins and sequencer control
* The supplies ramp up in 0.5 us because the benches start from zero with uic.
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})
vvgg vgg_source 0 pwl(0 0 0.5u 2.4)
rvgg vgg_source vgg 10k
vvbias vbias 0 pwl(0 0 0.5u {vdd})

* Bias pin references
* Each 1 uA source runs out of compliance near its supply, as a real reference does. An ideal
* source forced into the bare reference diode let the solver's first iteration after a switching
* edge drive the bias lines to where the transistor model returns NaN.
bibc vbias ibc i=1u*tanh((v(vbias)-v(ibc))/0.2)
bibo vbias ibo i=1u*tanh((v(vbias)-v(ibo))/0.2)
cibc ibc 0 0.2p
cibo ibo 0 0.2p
vrst_n rst_n 0 pwl(0 0 2u 0 2.02u {vddd})
vtest test 0 {vddd}

* Input source of the outside filterbank
vvsig vsig 0 pwl(0 0 0.5u {vdd})

* Least source resistance that the pin table allows
* The pin sits at the unit's VGS, so the source takes VGS over R. At 1 GOhm a 10 nA step loses
* about 0.3 %, where 100 MOhm took 3 to 4 %.
.subckt source_load node
cload node 0 0.2p
rload node 0 1g
.ends
