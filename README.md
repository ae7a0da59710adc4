# hound-correlator

hound-correlator is an analog macro for IHP SG13G2 on sg13_hv devices. It is the always-on
wake-up detector of an audio SoC: an 8-channel, 16-bin current-mode template correlator that
compares the band energies of an outside filterbank with a stored binary template and produces
one correlation difference every bin. It runs from 3.0 to 3.6 V and 0 to 70 C.

Each channel current (10 nA to 1 uA) is copied into 16 template cells at one eighth. A cell's
latch steers its copy onto its bin column or dumps it. A regulated-cascode conveyor integrates
each column sum into its bucket during phi3, a 16-stage bucket-brigade line shifts and
accumulates the bins, and a switched-capacitor differencer with an offset-storing reset forms
c+[t] - c+[t-1]. The time-differential output lets a binary template correlate positive-only
inputs, and its correlated double sampling cancels what every packet collects alike.

```
 IIN[m] -> chan_mirror[m] =G,CASN=> template_cell[m][n] -COL[n]-> conveyor[n] -phi3-> A[n]
 (8x)     wide-swing cascode        (8 x 16) copy IIN/8            (16x)       |
                                     latch: COL or VDD                 fat zero -> A[1]
 WL, BL, BLB -------------------------> latch       B[n] -phi1-> A[n] -phi2-> B[n+1] ... A[16] -> OB -> sink
 CLK, RST_N, TEST -> sequencer (VDDD) -> level shifters -> phase drivers                |
                                                                                        v
                       OUT, REF <- OTA, C2 + 5-bit trim, offset-storing reset <- C1 <- sampler <- follower
```

## Results

Every figure below comes from transistor schematics with estimated wire loads (no block is drawn
yet), run one bench and corner at a time (`signoff sim`) in the state that this table describes,
unless the row says otherwise. The benches run under the sign-off's options (gear, reltol 1e-4,
sparse solver) except the whole bench (its own reltol of 1e-3 with KLU) and the cte bench (its own
reltol of 1e-5), each beside its convergence record. The limits are the specification's. Rows that
are not met, or not run, are listed with their reasons in `signoff/pending`, which CI prints.

| row | limit | result | corners | run |
|---|---|---|---|---|
| function_typical, function | error at most 8 % FS | 0.74 % at tt, 1.13 % (ss_cold), 0.43 % (ff_hot), 0.57 % (sf_cold), 1.06 % (fs_hot) | all five | `signoff sim`, whole |
| dynamic_range | at least 40 dB | 39.96 dB at tt (residual 0.65 mV, noise 0.56 mV), 36.39 dB at ss_cold (residual 1.15 mV), 42.53 dB at ff_hot, 40.98 dB at sf_cold, 39.24 dB at fs_hot (residual 0.70 mV); missed at tt, ss_cold and fs_hot | all five | `signoff sim`, whole |
| phi3_spread (own row) | at most 0.1 ns | 0.100 ns at tt and sf_cold, 0.04 ns at ss_cold, 0.08 ns at ff_hot, 0.09 ns at fs_hot; every pulse 249.90 to 250.00 ns | all five | `signoff sim`, whole |
| nonlinearity | at most 2 % FS | 0.22 % at tt, 0.40 % at ss_cold, 0.11 % at ff_hot, 0.27 % at sf_cold, 0.16 % at fs_hot, each the worse of the pass with columns 1 to 15 idle and the pass with them at full scale; the smallest step (9.3 nA) reads 93.0 to 102.9 % of the 1 uA gain | all five | tt, sf_cold, fs_hot from the clean-clone sign-off run; ss_cold and ff_hot from `signoff sim` after the template writes got 1 ns edges |
| cte | at least 99.3 % a stage | 99.61 % (fs_hot) to 99.77 % (sf_cold), at the bench's own reltol of 1e-5 | all five | `signoff sim`, cte |
| tap_sigma | sigma/mean at most 4 % | 1.84 % over 30 samples, gain 57.8 to 62.0 mV, none failed | tt, 30 mismatch samples | `signoff sim`, tap |
| trimmed_gain | within +/- 3 % | not measured: the 20-point sweep is kept out of CI | none | `make trim` |
| ota_phase_margin | at least 55 degrees | 80.1 (sf_cold) to 81.3 degrees (fs_hot) | all five | `signoff sim`, ota |
| conveyor_phase_margin | at least 45 degrees | 49.6 (ff_hot) to 54.4 degrees (ss_cold), the bleed-only case the worst | all five | `signoff sim`, conveyor |
| fatzero_phase_margin (own row) | at least 45 degrees | 86.4 (ff_hot) to 87.0 degrees (ss_cold) | all five | `signoff sim`, fatzero |
| template_memory | 0 bit errors | 0 at every corner | all five | `signoff sim`, memory |
| power | at most 350 uW at 1 kHz | 290.7 uW, with 6.4 uW for the sequencer logic estimated from its synthesised cells and the kit's Liberty data (not simulated); 391 uW over a test bin | tt | `signoff sim`, power |
| model rows, sequencer rows | | not built yet | | |

The whole bench runs 40 test bins: the 18-bin warm-up, a zero bin, an event of three bins and its
pass through the line, and two zero bins after it. In a sign-off run of this state on a clean clone
its tt run took 2248 CPU-seconds of analysis, and the whole sign-off run took 59 minutes on 8 cores.
The function error is taken over bins 18 to 39 against a gain fit, and full scale is 110 mV
(ss_cold) to 133 mV (ff_hot). The dynamic range misses at three corners. At tt and fs_hot the
zero-bin residual grows bin by bin after the event's pass (0.16 mV in bin 18, 0.32 mV in bin 38 and
0.65 mV in bin 39 at tt), and at ss_cold bin 18, the first judged bin, still carries 1.15 mV of the
start-up. Neither cause has been found yet. The phi3 pulse widths at the pin move by up to 0.1 ns
from bin to bin, which is the resolution of the pin waveform at the bench's reltol of 1e-3 (0.03 ns
at the sign-off's reltol of 1e-4); the fat zero's 4 uA moves a packet by 0.4 fC (0.16 % of full
scale) over 0.1 ns.

The staircase's largest deviation at tt, +0.22 % FS at the 518 nA level with the columns idle, comes from
the 1 uA level reading 0.6 % low against the middle levels. In the floor bin after the 1 uA bin the
conveyor's COL is still 5.6 mV below its settled level, and 2.3 fC (0.9 % FS) more than the floor
charge reaches the bucket; pairing each rise with its fall halves that into the 1 uA step. The take
charge also exceeds the static column current times 250 ns by 0.04 fC at 19 nA to 0.35 fC at
518 nA. The 100 MOhm at the input pin takes 4.3 nA of the 10 nA floor and 0.34 nA (3.6 %) of the
smallest step, but at most 0.06 % FS of the deviation; the transfer from A16 to OB adds 0.04 % FS
and a further 1.3 % of the smallest step, and the follower and differencer add less than 0.01 % FS.
The fat zero is the same in every packet and leaves no trace in the steps. With columns 1 to 15 at
full scale, A16 sits at 1.9 V instead of 2.8 V after the take, OB at 0.33 V instead of 1.23 V
(0.27 V under the 1 uA level), VSH rises by 48 mV, and the smallest step loses a further 2 % in the
conveyor. These figures come from a copy of the deck at tt with probes on column 16's conveyor.

The output-noise estimate of the whole bench (`noise::estimate`, a `.noise` simulation of the
follower and differencer in their read and reset states plus the line's transfer noise from the
simulated bucket capacitance) gave 0.56 mV rms at OUT at tt, 0.53 mV at ss_cold and 0.62 mV at
ff_hot in standalone runs of its deck. It stands beside the zero-bin residual in `dr_db` and leaves
at most 0.69 mV of residual for 40 dB.

The differencer's zero-input output over 30 mismatch samples at tt (`make mismatch`, recorded in
`doc/results/diff_offset.txt`): all 30 samples ran, with a mean of 0.047 mV, a sigma of 0.066 mV
and a range of -0.101 to 0.184 mV.

The convergence records (`make convergence`, tt): in `doc/results/convergence.txt` the tap gain
moved by 2.6 uV at a decade tighter reltol and at half the step cap, against 0.13 mV allowed, and
the cte figure at the cte bench's own reltol of 1e-5 moved by 0.0055 %, against 0.03 % allowed. At
the sign-off's reltol of 1e-4 the cte figure had read 0.066 % higher. The whole bench's record in
`doc/results/convergence_whole.txt` is incomplete. At the sign-off's reltol of 1e-4 (86 CPU-minutes)
the function error moved by 0.055 % FS and the zero-bin residual by 0.050 mV, inside a tenth of
their margins, but the phi3 spread read 0.03 ns instead of 0.10 ns. The copy at half the step cap
stopped with "timestep too small" 4 ns after a phi3 edge (see the pending list).

The level-shifter design check (`signoff sim signoff/correlator.toml shifter --corner C` at each of
the five corners, which `signoff run` does not run because no row reads it) gave a full swing and at
most 6.5 ns of shifter delay (13.1 ns with the driver and its load) at ss_cold, over 0 and 70 C and
VDDD 1.08 and 1.32 V against VDD 3.0 and 3.6 V. That figure comes from an earlier run and was not
repeated for this table.

The short benches also run once at eight crossed corners that the specification's ranges allow
beside the five locked ones (`make crossed`, `signoff/crossed.toml`, recorded in
`doc/results/crossed.txt`, schematic, nominal, outside CI): ss at 70 C and at 3.6 V, ff at 3.0 V
and 70 C and at 0 C, sf hot, fs cold, and ss with the fast resistors and capacitors and ff with the
slow ones. Every row there is met. The OTA's margin reads 79.3 to 81.9 degrees, the conveyor's
49.7 degrees at its worst (ff_low, bleed alone), the fat zero's 86.4 degrees or more, the charge
transfer 99.43 % (ss_hot) to 99.84 %, and the memory has no bit error once its bench writes on 1 ns
edges (see `doc/failures.rst`). The level shifters keep their full swing with at most 13.1 ns of
line delay (ss). The tap gain follows the capacitor corner, from 54.7 mV (ff_slow_rc) to 66.8 mV
(ss_fast_rc), inside the trim's 16 % about the 60.2 mV of tt. The differencer's zero-input output
stays within the residual budget's 0.3 mV at the crossed corners (-0.28 to 0.28 mV), but single
`signoff sim` runs of the same bench at the locked corners read 0.33 mV at ss_cold and -0.36 mV at
ff_hot. The boosted empty bucket passes VDD itself at 3.0 V and 70 C (3.15 V at ff_low, see the
pending list). The whole, staircase, power and trim benches were not run at these corners.

## Set-up and use

The machine needs ngspice 45 with XSPICE and its `verilator_shim.cpp` (found under
`/usr/local/share/ngspice/scripts/src`, or set `NGSPICE_SHIM`), Verilator 5 and g++, Icarus
Verilog, Tcl 8.6 with tcltest, yosys, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT` and the
`signoff` command. `signoff` is the project's sign-off tool and must be installed: it runs every
bench at every corner and holds each figure to the specification. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list (`signoff/pending`), which CI prints.

Run the whole macro at the typical corner:

```
make sim
```

Pass the tests (the measurement and sequencer tests, then the whole sign-off, then the run times):

```
make test
```

| target | what it does |
|---|---|
| `make rtl` | builds the sequencer as a Verilator library for ngspice's d_cosim (`build/rtl/sequencer.so`) |
| `make staircase`, `make power` | one macro bench at the typical corner |
| `make trim` | the trim sweep at the typical corner (kept out of `make test`, see below) |
| `make convergence` | the convergence records of the benches' simulator options, in `doc/results/convergence.txt` (tap, cte) and `doc/results/convergence_whole.txt` |
| `make mismatch` | the differencer's zero-input output over 30 mismatch samples, in `doc/results/diff_offset.txt` |
| `make crossed` | the short benches once at the crossed corners of `signoff/crossed.toml`, in `doc/results/crossed.txt` (outside CI) |
| `make run-times` | wall and CPU seconds of every run of the last sign-off |

The sign-off's simulator options (`[spice]` in `signoff/correlator.toml`) serve every bench. Two
decks set their own beside a comment that names their convergence record: the whole bench runs at
reltol 1e-3 with the KLU solver for its run time, and the cte bench at reltol 1e-5 because its
small increment needs it.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog, latches and drivers |
| VDDD | supply | 1.08 to 1.32 V | sequencer logic |
| IIN0 to IIN7 | current in | sinks 10 nA to 1 uA | band energies, IIN<k> is channel k+1 |
| IBC, IBO | current in | 1 uA each, sunk | conveyor, fat-zero and shield bias; OTA and follower bias |
| VGG | voltage in | 2.4 V through 10 kOhm | high level of the transfer gates |
| CLK | in | VDDD | 4 MHz clock |
| RST_N, TEST | in | VDDD | reset, then the line clear; 4 us test bin when TEST is high |
| WL0 to WL7 | in | VDD | word line of channel row k+1 |
| BL0 to BL15, BLB0 to BLB15 | in | VDD | bit-line pair of column k+1 (BL high writes a 1) |
| TRIM0 to TRIM4 | in | VDD | static gain trim code, 16 nominal |
| OUT, REF | out | analog | differenced output, measured against REF |
| VALID | out | VDDD | output valid |

In the transistor netlist (`circuits/hound_correlator.sp`) the sequencer's outputs enter as the
VDDD-level nodes PHI1D, PHI2D, PHI3D, RSTD, RSTRD, SMPD, TG1D and TG2D, because the benches run the
sequencer RTL in ngspice's digital domain.

## Operation

A test bin is 16 ticks of the 4 MHz clock (4 us), and a production bin is 4000 ticks (1 ms) that
holds tick 15's state after the 16th tick.

| signal | high during ticks |
|---|---|
| RST | 0 to 1 (RSTR, which takes C2 to REF, in tick 1 only) |
| SMP | 12 to 15 (to 3999), and 0 to 2 of the next bin |
| phi1 (A plates) | 3 to 6; transfer gates T1 from 3.5 to 6.5 |
| phi3 | 5 |
| phi2 (B plates) | 8 to 10; transfer gates T2 from 8.5 to 10.5 |
| VALID | 14 to 15 (to 3999), low for the first 18 bins |

While RST_N is low every output of the sequencer is low, so the transfer gates are off and the
buckets cannot creep. After RST_N rises the sequencer runs an 80-tick (20 us) line clear with both
sets of transfer gates at VGG and the plates low, so the line fills to its empty level from the
sink. Bins follow, and VALID stays low for the first 18, so both packets of the first valid
difference have made the whole pass with the fat zero. Sample OUT at the end of a bin, just before
the next RST.

## Benches

Every bench is a plain ngspice deck in `benches/`, or a Tcl command that composes its decks from
the sign-off's model header and cell netlist, and the sign-off runs each at the five corners of
`signoff/correlator.limits.toml` (tt, ss_cold, ff_hot, sf_cold, fs_hot) unless its rows name fewer.
The macro benches (`whole`, `power`) instantiate the whole transistor netlist, ramp the supplies from
zero, hold RST_N low for 2 us, and then run the 80-tick line clear. Channel inputs come from current
sources with 0.2 pF and 100 MOhm to ground, the bias pins from 1 uA references that run out of
compliance near the supply, and OUT drives 2 pF.

The sequencer RTL runs inside ngspice as an XSPICE `d_cosim` instance, built by `make rtl` from
`rtl/sequencer.sv` with Verilator. The 4 MHz clock is an XSPICE `d_osc` on the ngspice side, so
every clock edge is an event that the analog solver knows in advance. The sequencer's outputs follow
the clock by 12 ns, longer than the benches' 10 ns step cap, and reach the macro's VDDD pins through
1 ns ramps and 2 kOhm, as a small logic cell would drive them.

| bench | circuit | figure |
|---|---|---|
| whole | `scripts/whole.tcl`: the macro with the template of `tests/cases/whole.case`, zero bins after the warm-up, a three-bin event, its pass, and zero bins after it; then a `.noise` deck of the output path | `error_pct`, the largest output error from bin 18 on after one gain fit, in % of full scale; `dr_db`, full scale over the largest zero-bin output plus the rms noise (`residual_mv`, `noise_est_mv`); `phi3_spread_ns`; bucket, IIN, COL and OUT extremes |
| power | the macro with every bit set at full scale, the line clear and bin 0 | `avg_uw` at the 1 kHz bin rate from bin 0 and its held ticks, with the sequencer logic's estimate (`logic_est_uw`); `testbin_uw` beside it |
| staircase | channels, column 16, the other fifteen columns with their conveyors, the line and the differencer; the staircase runs with those columns idle and again with them at full scale | `nonlin_pct`, the worse of the two passes (`nonlin_unloaded_pct`, `nonlin_loaded_pct`), 8 levels from 10 nA to 1 uA on a 10 nA floor; `gain_low_pct`, the lower of the two passes' gain of the smallest step against that of the largest |
| cte | four stages with their conveyors, the fat zero and the output bucket | `cte_pct`, the lower of a 0.25 pC increment and a 5 pC packet |
| tap | channels, one column, its conveyor and two stages, 30 mismatch samples | `gain`, the output-bucket step for one full-scale bin |
| trim | `scripts/trim.tcl`: tap path with the differencer; a successive-approximation search at 27 C and 3.3 V in one transient, then a check at the corner's supply and temperature | `gain_err_pct` |
| ota | the OTA with the differencer's capacitors | `pm_deg`, worst of sample, hold and reset at trim codes 0 and 31 |
| conveyor | a conveyor with a column of 8 cells and its wire | `pm_deg`, worst of 0 (bleed alone), 10 nA and 1 uA |
| fatzero | the fat-zero source | `pm_deg`, worse of rest and take |
| memory | the array, mirrors and conveyors | `bit_errors` of a pattern and its complement |
| shifter | the level shifters with their drivers, 0 and 70 C, both supply extremes | swing and delay (design check, no row) |
| diff_offset | the differencer at zero input | `zero_out_mv` |

One column-wire estimate (`circuits/column_wire.sp`, 260 fF for the longest run from the array to
its conveyor) loads the columns of the conveyor, staircase and tap benches. The array, the memory
bench and the cte bench keep their earlier loads for now (see the pending list).

The trim sweep (20 points of about 15 CPU-minutes each) runs only when the parameter `run_long` is
1 (`make trim` passes `--at run_long=1`), and `trimmed_gain` stays pending until the search is
remade at about 3 CPU-minutes a point.

The measurements that the project writes (function error, dynamic range, pulse spread,
nonlinearity, charge transfer, power, the logic estimate, the output noise) are in `scripts/`.
Each bench writes its raw levels to a small data file, and the measurement runs after it. Their
tests are in `tests/`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; leaf cells are listed in `signoff/correlator.toml`, the array, line, differencer, driver and top levels are included by the benches |
| benches/ | ngspice testbenches, their shared includes and the generated stimulus |
| rtl/ | the sequencer |
| scripts/ | measurements, the whole-macro and trim commands, the output-noise estimate, the stimulus generator, the convergence record |
| tests/ | tcltest and Icarus tests, and the cases that the benches run (tests/cases/) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design failures, recorded results (`doc/results/`) |
