Level shifters with their driver loads

* supplies, VGG pin with its source resistance and on-chip decoupling
vsupply vdd 0 {vdd}
vcore vddd 0 {vddd}
vgate vgg_pin 0 2.4
rgate vgg_pin vgg 10k
xgatecap vgg 0 cap_cmim w=115u l=115u

* core-level input through the sequencer bridge impedance
vinput input_drive 0 pulse(0 {vddd} 20n 2n 2n 200n 400n)
rinput input_drive in 1k

* shifters under test
xlevel in out outb vddd vdd 0 lshift
xgate in gout vddd vgg vdd 0 gshift

* driver loads: plate driver on OUT, switch driver on OUTB, transfer-gate driver on the VGG output
xplate out plate vdd 0 pdrv wn1=2u wp1=5u wn2=12u wp2=30u
xplatecap plate bucket cap_cmim w=149u l=149u
xbucketcap bucket 0 cap_cmim w=149u l=149u
rbucket bucket 0 100meg
xswitch outb switch vdd 0 pdrv wn1=1u wp1=2u wn2=2u wp2=5u
xswitchload switch 0 cparasitic c=200f
xtransfer gout transfer vgg 0 pdrv wn1=1u wp1=2u wn2=3u wp2=8u
xtransferload transfer 0 cparasitic c=300f

.control
let swing_worst = 1000
let delay_worst = 0
let line_worst = 0
foreach celsius 0 70
  option temp = $celsius
  foreach core 1.08 1.32
    foreach supply 3.0 3.6
      echo "running $celsius C, VDDD $core V, VDD $supply V"
      alter vsupply dc = $supply
      alter vcore dc = $core
      alter @vinput[pulse] = [ 0 $core 20n 2n 2n 200n 400n ]
      tran 0.1n 440n
      let half_core = $core/2
      let half_supply = $supply/2
      let half_gate = 1.2
      let swing_level = 0
      let swing_gate = 0
      let swing_inverse = 0
      let delay_rise = 1
      let delay_fall = 1
      let delay_inverse_rise = 1
      let delay_inverse_fall = 1
      let delay_gate_rise = 1
      let delay_gate_fall = 1
      let line_rise = 1
      let line_fall = 1
      let gate_line_rise = 1
      let gate_line_fall = 1
      let out_high = 0
      let out_low = 10
      let outb_high = 0
      let outb_low = 10
      let gout_high = 0
      let gout_low = 10
      let vgg_level = 0
      meas tran out_high find v(out) at=200n
      meas tran out_low find v(out) at=400n
      meas tran outb_high find v(outb) at=400n
      meas tran outb_low find v(outb) at=200n
      meas tran gout_high find v(gout) at=200n
      meas tran gout_low find v(gout) at=400n
      meas tran vgg_level find v(vgg) at=200n
      meas tran delay_rise trig v(in) val=$&half_core rise=1 targ v(out) val=$&half_supply rise=1
      meas tran delay_fall trig v(in) val=$&half_core fall=1 targ v(out) val=$&half_supply fall=1
      meas tran delay_inverse_rise trig v(in) val=$&half_core fall=1 targ v(outb) val=$&half_supply rise=1
      meas tran delay_inverse_fall trig v(in) val=$&half_core rise=1 targ v(outb) val=$&half_supply fall=1
      meas tran delay_gate_rise trig v(in) val=$&half_core rise=1 targ v(gout) val=$&half_gate rise=1
      meas tran delay_gate_fall trig v(in) val=$&half_core fall=1 targ v(gout) val=$&half_gate fall=1
      meas tran line_rise trig v(in) val=$&half_core rise=1 targ v(plate) val=$&half_supply rise=1
      meas tran line_fall trig v(in) val=$&half_core fall=1 targ v(plate) val=$&half_supply fall=1
      meas tran gate_line_rise trig v(in) val=$&half_core rise=1 targ v(transfer) val=$&half_gate rise=1
      meas tran gate_line_fall trig v(in) val=$&half_core fall=1 targ v(transfer) val=$&half_gate fall=1
      let swing_level = 100*(out_high - out_low)/$supply
      let swing_inverse = 100*(outb_high - outb_low)/$supply
      let swing_gate = 100*(gout_high - gout_low)/vgg_level
      compose swings values $&swing_level $&swing_inverse $&swing_gate
      compose delays values $&delay_rise $&delay_fall $&delay_inverse_rise $&delay_inverse_fall $&delay_gate_rise $&delay_gate_fall
      compose lines values $&line_rise $&line_fall $&gate_line_rise $&gate_line_fall
      let swing_here = vecmin(swings)
      let delay_here = vecmax(delays)*1e9
      let line_here = vecmax(lines)*1e9
      echo "swing $&swing_here %, shifter delay $&delay_here ns, line delay $&line_here ns"
      if swing_here < swing_worst
        let swing_worst = swing_here
      end
      if delay_here > delay_worst
        let delay_worst = delay_here
      end
      if line_here > line_worst
        let line_worst = line_here
      end
      destroy all
    end
  end
end
echo "swing_min_pct = $&swing_worst"
echo "delay_max_ns = $&delay_worst"
echo "line_delay_max_ns = $&line_worst"
rusage time
.endc
.end
