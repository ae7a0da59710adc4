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
