* Supplies, bias pins and sequencer control
* The supplies ramp up in 0.5 us because the benches start from zero with uic.
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})
vvgg vgg_source 0 pwl(0 0 0.5u 2.4)
rvgg vgg_source vgg 10k
vvbias vbias 0 pwl(0 0 0.5u {vdd})
iibc vbias ibc 1u
iibo vbias ibo 1u
cibc ibc 0 0.2p
cibo ibo 0 0.2p
vrst_n rst_n 0 pwl(0 0 2u 0 2.02u {vddd})
vtest test 0 {vddd}

* Input source of the outside filterbank
vvsig vsig 0 pwl(0 0 0.5u {vdd})
.subckt source_load node
cload node 0 0.2p
rload node 0 100meg
.ends
