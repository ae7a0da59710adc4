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

RESULTS_TABLE

## Set-up and use

The machine needs ngspice 45 with its XSPICE d_cosim and Icarus (`ivlng`) support, Icarus
Verilog, Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT` and the
`signoff` command. `signoff` is the project's sign-off tool and must be installed: it runs every
bench at every corner and holds each figure to the specification. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list (`signoff/pending`), which CI prints.

Run the whole macro at the typical corner:

```
make sim
```

Pass the tests (the measurement and sequencer tests, then the whole sign-off):

```
make test
```

`make mismatch` records the differencer's zero-input output over 30 mismatch samples in
`doc/results/diff_offset.txt`.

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
| VALID | 14 to 15 (to 3999), low for the first 17 bins |

While RST_N is low every output of the sequencer is low, so the transfer gates are off and the
buckets cannot creep. After RST_N rises the sequencer runs an 80-tick (20 us) line clear with both
sets of transfer gates at VGG and the plates low, so the line fills to its empty level from the
sink. Bins follow, and VALID stays low for the first 17. Sample OUT at the end of a bin, just before
the next RST.

## Benches

Every bench is a plain ngspice deck in `benches/` that the sign-off runs at the five corners of
`signoff/correlator.limits.toml` (tt, ss_cold, ff_hot, sf_cold, fs_hot). The macro benches
(`whole`, `residual`, `power`) instantiate the whole transistor netlist with the sequencer RTL in
ngspice's digital domain (XSPICE `d_cosim` running Icarus), ramp the supplies from zero, hold RST_N
low for 2 us, and then run the 80-tick line clear and 17 warm-up bins before anything is measured.
Channel inputs come from current sources with 0.2 pF and 100 MOhm to ground, and OUT drives 2 pF.

| bench | circuit | figure |
|---|---|---|
| whole | the macro with the template of `tests/cases/whole.case` and a three-bin event | `error_pct`, the largest output error over the event's whole pass after one gain fit, in % of full scale |
| residual | the macro with every bit set, three zero-input bins, then one full-scale bin | `dr_db`, full scale over the largest zero-input output; `noise_est_27c_mv` beside it |
| power | the macro with every bit set at full scale | `avg_uw` at the 1 kHz bin rate, from one test bin and the held state, with a 20 uW allowance for the sequencer logic; `testbin_uw` beside it |
| staircase | channels, column 16, the line and the differencer | `nonlin_pct`, 8 levels from 10 nA to 1 uA |
| cte | four stages with their conveyors, the fat zero and the output bucket | `cte_pct`, the lower of a 0.25 pC increment and a 5 pC packet |
| tap | channels, one column, its conveyor and two stages, 30 mismatch samples | `gain`, the output-bucket step for one full-scale bin |
| trim | `scripts/trim.tcl`: tap path with the differencer; a successive-approximation search at 27 C and 3.3 V in one transient, then a check at the corner's supply and temperature | `gain_err_pct` |
| ota | the OTA with the differencer's capacitors | `pm_deg`, worst of sample, hold and reset at trim codes 0 and 31 |
| conveyor | a conveyor with a column of 8 cells and its wire | `pm_deg`, worse of 10 nA and 1 uA |
| memory | the array, mirrors and conveyors | `bit_errors` of a pattern and its complement |
| shifter | the level shifters with their drivers, 0 and 70 C, both supply extremes | swing and delay (design check, no row) |
| diff_offset | the differencer at zero input | `zero_out_mv` |

The measurements that the project writes (function error, nonlinearity, dynamic range, charge
transfer, power) are in `scripts/measure.tcl`. Each bench deck writes its raw levels to a small data
file, and the measurement runs after it as the bench's post script. Their tests are in
`tests/measure.test`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; leaf cells are listed in `signoff/correlator.toml`, the array, line, differencer, driver and top levels are included by the benches |
| benches/ | ngspice testbenches, their shared includes and the generated stimulus |
| rtl/ | the sequencer |
| scripts/ | measurements, the stimulus generator, the trim procedure |
| tests/ | tcltest and Icarus tests, and the cases that the benches run (tests/cases/) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design failures, recorded results |
