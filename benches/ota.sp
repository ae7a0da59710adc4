OTA loop gain with the differencer network
.include circuits/diff_network.sp

* supply and bias references, 1 uA each
vsupply vdd 0 {vdd}
bipbo pbo 0 i=1u*tanh(v(pbo)/0.2)
xpbo pbo pbo vdd vdd sg13_hv_pmos w=4u l=2u

* OTA nMOS line, copied from PBO as in the bias block
xsinkcopy sink_diode pbo vdd vdd sg13_hv_pmos w=4u l=2u
xnbo sink_diode sink_diode 0 0 sg13_hv_nmos w=2u l=2u
xnbofilter sink_diode nbo 0 rhigh w=0.5u l=20u
xnbocap nbo 0 cap_cmim w=10u l=10u

* follower line, apart from the OTA's as in the bias block
bipbf pbf 0 i=1u*tanh(v(pbf)/0.2)
xpbf pbf pbf vdd vdd sg13_hv_pmos w=4u l=2u

* REF divider with its decoupling
xrefhi vdd ref 0 rhigh w=0.5u l=680u
xreflo ref 0 0 rhigh w=0.5u l=680u
xrefcap ref 0 cap_cmim w=115u l=115u

* switch controls and trim code, static for each state
vrst rst_drive 0 0
vrstb rstb_drive 0 {vdd}
vrstr rstr_drive 0 0
vrstrb rstrb_drive 0 {vdd}
vsmp smp_drive 0 {vdd}
vsmpb smpb_drive 0 0
rrst rst_drive rst 1k
rrstb rstb_drive rstb 1k
rrstr rstr_drive rstr 1k
rrstrb rstrb_drive rstrb 1k
rsmp smp_drive smp 1k
rsmpb smpb_drive smpb 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* output bucket at rest
vbucket bucket_drive 0 1.0
rbucket bucket_drive ob 100k
xbucket ob 0 cap_cmim w=51.6u l=51.6u

* differencer network and OTA with the loop probe at the inverting input
* The large inductor closes the loop at DC only, so the floating summing node of the hold
* and sample states has an operating point.
xnetwork ob sum out ref rst rstb rstr rstrb smp smpb trim0 trim1 trim2 trim3 trim4 pbf vdd 0 diff_network
xamp ref inn out nbo pbo vdd 0 ota
vinject probe sum dc 0 ac 0
vsense probe inn dc 0
iinject 0 probe dc 0 ac 0
ldc out sum 1e9
xload out 0 cap_cmim w=36.46u l=36.46u

.control
set worst = 180
set missing = 0
let supply = @vsupply[dc]

* step through trim codes and switch states
foreach code 0 31
  if $code = 0
    let level = 0
  else
    let level = supply
  end
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  alter vtrim4 dc = $&level
  foreach index 1 2 3
    let smp_level = 0
    let rst_level = 0
    if $index = 1
      set state = sample
      let smp_level = supply
    end
    if $index = 2
      set state = hold
    end
    if $index = 3
      set state = reset
      let smp_level = supply
      let rst_level = supply
    end
    echo "running $state at code $code"
    let smpb_level = supply - smp_level
    let rstb_level = supply - rst_level
    alter vsmp dc = $&smp_level
    alter vsmpb dc = $&smpb_level
    alter vrst dc = $&rst_level
    alter vrstb dc = $&rstb_level
    alter vrstr dc = $&rst_level
    alter vrstrb dc = $&rstb_level

    * inject voltage, then current (Middlebrook)
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 1k 1g
    let tv = -v(sum)/v(probe)
    set voltage_plot = $curplot
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1k 1g
    let ti = i(vinject)/i(vsense)
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)

    * find the crossover and its margin
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let crossover = -1
    let reference_phase = 0
    let phase_at_crossover = 0
    * Unwrap so the phase reads near -90 degrees at 100 kHz, where the dominant pole rules,
    * because REF's finite decoupling bends the phase below 10 kHz.
    meas ac reference_phase find loop_phase at=100k
    let loop_phase = loop_phase - 360*floor((reference_phase + 90)/360 + 0.5)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
    if crossover > 0
      let margin = 180 + phase_at_crossover
      let crossover_mhz = crossover/1e6
      echo "pm_{$state}_code{$code} = $&margin"
      echo "crossover_{$state}_code{$code}_mhz = $&crossover_mhz"
      if $&margin < $worst
        set worst = $&margin
      end
    else
      echo "no crossover found in $state at code $code"
      set missing = 1
    end
    destroy all
    let supply = @vsupply[dc]
  end
end
if $missing = 0
  echo "pm_deg = $worst"
end
rusage time
.endc
.end
