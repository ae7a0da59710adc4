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
yet). Unless a row says otherwise, it comes from the clean-clone run of `make test` on the state
that this table describes, and from no other run. The benches run under the sign-off's options
(gear, reltol 1e-4, sparse solver) except the whole and tap benches (their own reltol of 1e-3 with
KLU) and the cte bench (its own reltol of 1e-5), each beside its convergence record. The limits are the
specification's, except those of the rows marked as the project's own. The margin is the distance
from the worst corner's figure to the limit, negative where the row is missed. Rows that are not
met, or not run, are listed with their reasons in `signoff/pending`, which CI prints.

| row | limit | worst corner | figure | margin | the other corners | bench |
|---|---|---|---|---|---|---|
| function_typical, function | error at most 8 % FS | ss_cold | 1.00 % | 7.00 points | 0.74 % (tt), 0.44 % (ff_hot), 0.57 % (sf_cold), 1.05 % (fs_hot) | whole |
| dynamic_range | at least 40 dB | ss_cold | 38.50 dB (residual 0.75 mV, noise 0.56 mV) | -1.50 dB | 39.60 dB (tt, residual 0.66 mV, noise 0.60 mV), 42.43 dB (ff_hot), 40.72 dB (sf_cold), 39.14 dB (fs_hot, residual 0.68 mV); missed at tt, ss_cold and fs_hot | whole, see below |
| phi3_spread (own row) | at most 0.1 ns | fs_hot | 0.09 ns | 0.01 ns | 0.08 ns (tt, ff_hot), 0.04 ns (ss_cold), 0.05 ns (sf_cold) | whole, see below |
| bucket_headroom (own row) | at least 0.2 V from each rail | sf_cold | 0.04 V below VDD | -0.16 V | 0.15 V (tt), 0.06 V (ss_cold), 0.22 V (ff_hot), 0.24 V (fs_hot); missed at tt, ss_cold and sf_cold | whole, see below |
| nonlinearity | at most 2 % FS | ss_cold | 0.32 % | 1.68 points | 0.16 % (tt), 0.06 % (ff_hot), 0.18 % (sf_cold), 0.14 % (fs_hot), each the worse of the idle and the loaded pass | staircase |
| small_step_gain (own row) | 95 to 105 % of the 1 uA gain | ff_hot | 97.87 % | 2.87 points | 97.90 % (tt), 99.61 % (ss_cold), 99.15 % (sf_cold), 98.39 % (fs_hot) | staircase |
| cte | at least 99.3 % a stage | fs_hot | 99.61 % | 0.31 points | 99.72 % (tt), 99.69 % (ss_cold), 99.73 % (ff_hot), 99.77 % (sf_cold) | cte |
| bucket_headroom_stage (own row) | at least 0.2 V from each rail | sf_cold | 0.02 V above VDD | -0.22 V | 0.09 V (tt), 0.01 V (ss_cold), 0.15 V (ff_hot), 0.17 V (fs_hot); missed at every corner | cte |
| tap_sigma | sigma/mean at most 4 % (stretch 2 %) | tt, 30 mismatch samples | 1.67 % | 2.33 points | gain 59.1 to 63.8 mV, none failed; from a `signoff sim` run of the 30 samples at the bench's reltol of 1e-3 with KLU (1.67 % and 59.1 to 63.7 mV at 1e-4 in the clean-clone run that the table describes) | tap |
| trimmed_gain | within +/- 3 % | ss_cold, 0 C, 3.0 V | +1.09 % | 1.91 points | -0.59 % (tt, 70 C, 3.6 V) to +0.95 % (sf_cold, 0 C, 3.0 V) at the other 18 points | trim |
| ota_phase_margin | at least 55 degrees | sf_cold | 80.2 degrees | 25.2 degrees | 80.7 (tt), 80.9 (ss_cold), 80.5 (ff_hot), 81.4 (fs_hot) | ota |
| conveyor_phase_margin | at least 45 degrees | ff_hot | 49.6 degrees | 4.6 degrees | 52.4 (tt), 54.4 (ss_cold), 53.1 (sf_cold), 51.2 (fs_hot), the bleed-only case the worst | conveyor |
| fatzero_phase_margin (own row) | at least 45 degrees | ff_hot | 86.4 degrees | 41.4 degrees | 86.8 (tt), 87.0 (ss_cold), 86.9 (sf_cold), 86.6 (fs_hot) | fatzero |
| template_memory | 0 bit errors | every corner | 0 | 0 | 0 at every corner | memory |
| power | at most 350 uW at 1 kHz | tt | 310.8 uW | 39.2 uW | only tt; 6.4 uW of it for the sequencer logic, estimated from its synthesised cells and the kit's Liberty data (not simulated) | power |
| long_reset_startup (own row) | at most 0.3 mV | fs_hot | 3.71 mV | -3.41 mV | 0.64 mV (tt), 1.41 mV (ss_cold), 0.34 mV (ff_hot), 0.26 mV (sf_cold); missed at four corners | long_reset (line path, no array) |
| ref_settling_error (own row) | at most 0.3 mV | sf_cold | 0.15 mV | 0.15 mV | 0.05 mV (tt), 0.02 mV (ss_cold), 0.10 mV (ff_hot), 0.09 mV low (fs_hot) | ref_settling |
| model rows, sequencer rows, the datasheet and its uncorrected tap weighting | | | | | not built yet | |

The whole bench runs 40 test bins: the 18-bin warm-up, a zero bin, an event of three bins and its
pass through the line, and two zero bins after it. In the clean-clone run every whole-bench
transient ran to its end (2693 CPU-seconds of analysis at tt with every core busy), but the bench
then stopped on its own supply print, which read a vector that the sampling had left behind, so
signoff judged none of its rows there. The print is mended, and its figures in the table were taken
from those transients' files by `tclsh scripts/whole.tcl transient FOLDER`, with the noise estimate
(`noise::estimate`) run again on each corner's netlist of that run.
The function error is taken over bins 18 to 39 against a gain fit, and full scale is 110 mV
(ss_cold) to 133 mV (ff_hot). The dynamic range misses where the zero-bin residual exceeds about 0.6
mV. Two causes were found in a copy of the whole deck that wrote every bucket, REF, VSH and the bias
lines. At ss_cold REF was still rising from power-up in bin 18, which the halved divider legs mend.
At every corner the plate edges kick VSH by about 33 mV, VSH recovers over microseconds, and OB
follows it at 2.2 % through the channel of its shield, so OB still drifts at the end of the bin and
the reset and the host's sample read it at different points (about +0.63 mV at tt). A buffered VSH
gave -0.13 mV in bin 18 at tt in a copy of the deck (0.16 mV before), but that run stopped with a
time-step failure at a sequencer edge in bin 27, so it is not in the design yet. The phi3 pulse
widths at the pin move by up to 0.1 ns from bin to bin, which is the resolution of the pin waveform
at the bench's reltol of 1e-3 (0.03 ns at the sign-off's reltol of 1e-4); the fat zero's 4 uA moves
a packet by 0.4 fC (0.16 % of full scale) over 0.1 ns.

The staircase's largest deviation at tt, +0.22 % FS at the 518 nA level with the columns idle, comes from
the 1 uA level reading 0.6 % low against the middle levels. In the floor bin after the 1 uA bin the
conveyor's COL is still 5.6 mV below its settled level, and 2.3 fC (0.9 % FS) more than the floor
charge reaches the bucket; pairing each rise with its fall halves that into the 1 uA step. The take
charge also exceeds the static column current times 250 ns by 0.04 fC at 19 nA to 0.35 fC at
518 nA. The 100 MOhm source that the benches used then took 4.3 nA of the 10 nA floor and 0.34 nA
(3.6 %) of the smallest step, but at most 0.06 % FS of the deviation; the transfer from A16 to OB adds 0.04 % FS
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

The long-reset bench holds the line path in reset for 10 ms and then releases it. Its hold deck runs
with every sequencer output low and without the clock, so the quiet circuit takes steps of up to 100
us, and its release deck starts from every node voltage that the hold deck left (as `.ic` lines),
runs the sequencer from 2 us before the release, and samples OUT - REF at the end of bins 17 to 27
at zero input. The bench leaves out the template array and the channel mirrors, which carry no
current at zero input, and took 11.1 to 12.1 CPU-minutes a corner. Its row holds the first valid
bins (18 to 20) within 0.3 mV of the mean of bins 25 to 27, the share of the fixed residual terms in
the dynamic-range budget: 40 dB of a 120 mV full scale leaves 1.2 mV for residual and noise
together. At the release the buckets sit at 42 to 76 mV, and the clear fills them. Bin 17, still
under VALID low, reads 92 to 191 mV, and bin 18 keeps 0.3 to 2 % of it, while bins 19 and 20 are
within 0.27 mV of the steady level. A scratch copy of the deck started as the macro benches start
(supplies ramped from zero, RST_N released 2 us later, with the bias lines and REF still far from
their levels) read 21 mV in bin 17 and 0.18 mV against the steady level in bin 18 at tt, and 29 mV
and 0.62 mV at ss_cold, close to the whole bench's 1.15 mV there. The cause is not found yet.

The REF-settling bench runs two copies of the differencer, each with its own bias block (so its own
REF divider and 20 pF), phase drivers and 2 pF load, through four 1 ms production bins from
piecewise-linear phase sources: the 16 active ticks of each bin, then tick 15's state held. One
copy's output bucket drops 0.5 V in bin 1, which gives OUT - REF of +1.0 V, and the other's stays
put. Its row holds the outputs of bin 2 (the 1 ms bin after the large output) and bin 3, each
against the other copy's, within the same 0.3 mV. REF may move by a few mV during the reset, but any
error left on it when RST opens at the end of tick 1, which is also when C2's plate leaves it,
reaches OUT with the gain C1/C2 of about 2, so REF must then be back within 0.15 mV. REF peaked at
1.2 to 2.0 mV and was back within 0.061 to 0.085 mV (`ref_step_mv`). Bin 2 was within 0.154 mV
(sf_cold) and bin 3 within 0.023 mV. Only an output that slews the OTA disturbs bin 2, because the
slewing OTA kicks its bias lines, and the follower has a pMOS line of its own for that reason (see
the design failures, "Start-up and settling after a large output"). The deck caps its steps at
10 us for the held ticks, and each run took 50 to 83 seconds of analysis.

The differencer's zero-input output over 30 mismatch samples at tt (`make mismatch`, recorded in
`doc/results/diff_offset.txt`, with the follower's own bias line): 29 samples ran, with a mean of
0.084 mV, a sigma of 0.061 mV and a range of -0.086 to 0.199 mV. Sample 15 stopped with "timestep
too small" at 4.26 us, during the bench's power-up, and is listed as failed.

One fixed-seed mismatch sample of the whole macro at tt (`make mismatch-whole`, recorded in
`doc/results/whole_mismatch.txt`) read a function error of 8.90 % of full scale, above the 8 % that
the function row holds at the corners without mismatch, and a dynamic range of 40.73 dB (residual
0.53 mV, noise 0.59 mV). The second sample was stopped before it finished, to free the machine. The
cause of the function error under mismatch is not analysed yet (pending).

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
beside the five locked ones (`make crossed`, `tests/crossed.toml`, recorded in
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
pending list). The whole, staircase, power and trim benches were not run at these corners. The
record was made before the inputs moved to 1 GOhm, REF's divider legs were halved and the follower
got its own bias line, and it has not been made again since.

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
| `make trim` | the trim procedure at the typical corner's four supply and temperature points |
| `make convergence` | the convergence records of the benches' simulator options, in `doc/results/convergence.txt` (tap, cte) and `doc/results/convergence_whole.txt` |
| `make mismatch` | the differencer's zero-input output over 30 mismatch samples, in `doc/results/diff_offset.txt` |
| `make mismatch-whole` | the whole macro's function and dynamic range in two fixed-seed mismatch samples at tt, in `doc/results/whole_mismatch.txt` |
| `make crossed` | the short benches once at the crossed corners of `tests/crossed.toml`, in `doc/results/crossed.txt` (outside CI) |
| `make run-times` | wall and CPU seconds of every run of the last sign-off |

The sign-off's simulator options (`[spice]` in `signoff/correlator.toml`) serve every bench. Three
decks set their own beside a comment that names their convergence record: the whole and tap
benches run at reltol 1e-3 with the KLU solver for their run time, and the cte bench at reltol 1e-5
because its small increment needs it.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog, latches and drivers |
| VDDD | supply | 1.08 to 1.32 V | sequencer logic |
| IIN0 to IIN7 | current in | sinks 10 nA to 1 uA, from at least 1 GOhm | band energies, IIN<k> is channel k+1 |
| IBC, IBO | current in | 1 uA each, sunk | conveyor, fat-zero and shield bias; OTA and follower bias |
| VGG | voltage in | 2.4 V through 10 kOhm | high level of the transfer gates |
| CLK | in | VDDD | 4 MHz clock |
| RST_N, TEST | in | VDDD | reset, then the line clear; 4 us test bin when TEST is high |
| WL0 to WL7 | in | VDD | word line of channel row k+1 |
| BL0 to BL15, BLB0 to BLB15 | in | VDD | bit-line pair of column k+1 (BL high writes a 1) |
| TRIM0 to TRIM4 | in | VDD | static gain trim code, 16 nominal |
| OUT, REF | out | analog | differenced output, measured against REF |
| VALID | out | VDDD | output valid |

Each input pin sits at the channel unit's VGS (0.3 to 0.75 V), so the source must not take a
noticeable share of a 10 nA input. The least source resistance is 1 GOhm, at which a 10 nA step
loses about 0.3 %. An uncascoded mirror output has roughly 0.5 to 1 GOhm at 10 nA and a cascoded
one far more, so the outside filterbank should end in a cascoded output. The whole, power,
staircase, tap and trim benches drive the inputs from 1 GOhm in parallel with 0.2 pF; the conveyor
and memory benches drive theirs from 100 MOhm in parallel with 0.2 pF.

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

## Production trim

The gain of OUT - REF is set once on the tester through the static code on TRIM0 to TRIM4 (TRIM4
is the most significant bit). The code adds capacitance to C2 in steps of about 1 % of the gain,
so a larger code lowers the gain, and code 16 is nominal. You trim the part at 27 C with VDD at
3.3 V and VDDD at 1.2 V, in test bins:

1. Write column 16 with every bit set and clear every other column, hold TEST high and release
   RST_N.
2. Drive all eight channel inputs with 0.1 uA in the even bins and 1 uA in the odd bins, counting
   from bin 0, the first bin after the line clear. Each bin then differs from the one before by
   0.9 uA for 250 ns, which gives 0.1125 V at the nominal 0.5 V/pC.
3. Read OUT - REF at the end of every bin, just before the next RST. The response of a bin is
   OUT - REF in an odd bin and REF - OUT in an even bin.
4. Search the code in the five bins from the first one that VALID marks (bins 18 to 22), one bit
   a bin from TRIM4 down to TRIM0. Before each bin, set the bit under test on top of the bits kept
   so far. Keep the bit if that bin's response is at least 0.1119 V (the target less half a step),
   and clear it otherwise. Change TRIM after the read and before the next RST.
5. Check the final code in the next bin (bin 23). The gain error is the response over 0.1125 V,
   less one, and it must lie within +/- 3 %.

`scripts/trim.tcl` runs these steps on the simulated part. Its search prints every code that it
tries with its response, and then `trim_code` and `gain_err_pct`. A part that misses +/- 3 % prints
`trim: FAIL, gain error -3.42 % at code 31` (for example), and a search that ends on code 0 or 31
also prints that the code is the end of the trim range, where the part's gain may lie beyond what
the trim can reach.

## Benches

Every bench is a plain ngspice deck in `benches/`, or a Tcl command that composes its decks from
the sign-off's model header and cell netlist, and the sign-off runs each at the five corners of
`signoff/correlator.limits.toml` (tt, ss_cold, ff_hot, sf_cold, fs_hot) unless its rows name fewer.
The macro benches (`whole`, `power`) instantiate the whole transistor netlist, ramp the supplies from
zero, hold RST_N low for 2 us, and then run the 80-tick line clear. Channel inputs come from current
sources with 0.2 pF and 1 GOhm to ground, the bias pins from 1 uA references that run out of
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
| trim | `scripts/trim.tcl`: one channel and its cell (their column current copied eight times), the conveyor, fat zero, stage 16, the output bucket and the differencer; the search at 27 C and 3.3 V in one transient, then the check at the point's supply and temperature | `gain_err_pct` of the check, `trim_code` |
| ota | the OTA with the differencer's capacitors | `pm_deg`, worst of sample, hold and reset at trim codes 0 and 31 |
| conveyor | a conveyor with a column of 8 cells and its wire | `pm_deg`, worst of 0 (bleed alone), 10 nA and 1 uA |
| fatzero | the fat-zero source | `pm_deg`, worse of rest and take |
| memory | the array, mirrors and conveyors | `bit_errors` of a pattern and its complement |
| shifter | the level shifters with their drivers, 0 and 70 C, both supply extremes | swing and delay (design check, no row) |
| diff_offset | the differencer at zero input | `zero_out_mv` |
| long_reset | `scripts/long_reset.tcl`: the line path (bias, shield bias, 16 conveyors on empty columns, fat zero, line, differencer, drivers) held in reset for 10 ms without the clock, then released from that state with the sequencer through the clear, 18 warm-up bins and bins 18 to 27 at zero input | `startup_mv`, the largest departure of bins 18 to 20 from the mean of bins 25 to 27; `first_valid_mv`, `steady_mv`; bucket extremes at the release and after the clear |
| ref_settling | two differencers with their own bias blocks, REF dividers and drivers, four 1 ms production bins from PWL phase sources, one output bucket dropping 0.5 V in bin 1 | `error_mv`, the worse of bins 2 and 3 against the copy whose bucket stays put; `ref_step_mv` where C2's plate leaves REF in bin 2, `ref_peak_mv` |

One column-wire estimate (`circuits/column_wire.sp`, 260 fF for the longest run from the array to
its conveyor) loads the columns of the conveyor, staircase and tap benches. The array, the memory
bench and the cte bench keep their earlier loads for now (see the pending list).

The trim bench runs the procedure of the production trim at every corner, at 0 and 70 C and VDD 3.0
and 3.6 V. As on the tester, the search runs once for a part, at 27 C and 3.3 V: the first point of
a corner to start searches and leaves its code beside its run folder, the corner's other points
wait for that code, and each point then runs its own check. A store whose search deck, included
files or script differ is not used. The path has stage 16 alone, which settles
three bins after the line clear, so the search reads bins 3 to 7 and the check reads bin 3 of its
own run. Without mismatch the eight channels are alike, so one channel and its cell are simulated
and their column current is copied eight times (at tt the responses matched those of eight channels
to six digits). Both runs use a 20 ns step cap, at which the check's response (tt, 0 C, 3.0 V)
moved by 0.03 % against 10 ns (0.17 % at 40 ns). The cap may exceed the sequencer's 12 ns output delay here because
the edge marker still puts a time point 1 ns before every output edge. Until 3 us a source pulls
REF to a copy of its divider, because the divider's 10 us time constant would otherwise leave REF
rising by millivolts a bin while the bins are read. A point takes about 132,000 solver iterations
(87,000 for the search and 46,000 for the check) at every corner. In the `signoff sim` runs of the
results table, made two at a time while other simulations kept the 8 cores busy, that took 151 to
247 CPU-seconds a point (1.1 to 2.3 ms an iteration), above the 3 CPU-minutes aimed at for most
points (see the pending list).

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
| scripts/ | measurements, the whole-macro, long-reset and trim commands, the output-noise estimate, the stimulus generator, the convergence record |
| tests/ | tcltest and Icarus tests, and the cases that the benches run (tests/cases/) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design failures, recorded results (`doc/results/`) |
