* Output noise circuit
.include circuits/differencer.sp

* feed the supplies and bias pins
vsupply vdd 0 {vdd}
vgate vgg 0 2.4
iibc vdd ibc 1u
iibo vdd ibo 1u
xbias vdd 0 vgg ibc ibo nbc pbc nbo pbo pbf ref bias
xshield vdd 0 vgg nbc pbc vsh shield_bias

* hold the switch lines in the read state
vrst rst 0 0
vrstb rstb 0 {vdd}
vrstr rstr 0 0
vrstrb rstrb 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smpb 0 0

* set the nominal trim code 16
vtrim4 trim4 0 {vdd}

* rest the output bucket with its plate and sink off
xbucket ob p2 t1 vsh vdd 0 bbd_out
vplate p2 0 0
vsink t1 0 0

* hold the bucket and the summing node at rest
* Both float in operation, so noiseless 10 GOhm resistors give the operating point its levels.
* Their corners sit below 20 Hz, far under the 1 kHz bin rate. The bucket rests at the empty level
* less the fat zero, and 0.2 V either way moves the noise by under 1 %.
vrest rest 0 1.25
rrest rest ob 10G noisy=0
rhold out xdiff.sum 10G noisy=0

* connect the differencer and its load
xdiff ob out ref rst rstb rstr rstrb smp smpb 0 0 0 0 trim4 nbo pbo pbf vdd 0 differencer
cload out 0 2p

* drive test currents into the bucket and REF
iob 0 ob dc 0 ac 1
iref 0 ref dc 0 ac 0

* probe the charge that RST leaves on the summing node
* The noiseless sources weigh the summing node, C1's plate and C2's plate by the capacitor ratios
* of the read state, so the probe reads the error that the stored charge puts on OUT.
esum probe_sum 0 xdiff.sum 0 1
eplate probe_plate probe_sum xdiff.xnetwork.plate 0 -1
ec2 probe probe_plate xdiff.xnetwork.c2out 0 -1
