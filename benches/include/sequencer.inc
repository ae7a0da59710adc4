* Sequencer in the digital domain
* The deck links build/rtl/sequencer.so into its run folder before the transient.

* 4 MHz clock, rising at 130 ns and every 250 ns after
* The clock is made here, not in the co-simulation, so the solver knows each edge in advance and
* every sequencer output lands at its exact time.
vseq_clock_control seq_clock_control 0 0
aseq_clock seq_clock_control seq_clk seq_clock
.model seq_clock d_osc cntl_array=[0 1] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=-7.2
+ rise_delay=1p fall_delay=1p

aseq_in [rst_n test] [seq_rst_n seq_test] seq_in_bridge
.model seq_in_bridge adc_bridge in_low='0.3*vddd' in_high='0.7*vddd'

* Sequencer with its outputs 12 ns after the clock edge
* The delay must exceed the benches' 10 ns step cap. ngspice then never accepts a step past an
* edge that changes an output, and the co-simulation, which cannot step back, never has to cut
* an accepted step short.
aseq [seq_clk seq_rst_n seq_test] [seq_phi1 seq_phi2 seq_phi3 seq_rst seq_rstr seq_smp seq_valid seq_tg1 seq_tg2] seq_logic
.model seq_logic d_cosim simulation="./sequencer.so" delay=12n

* Bridges with cell-like edges and drive
* Each output is a level that ramps in 1 ns. ngspice's dac_bridge stopped runs with 'timestep too
* small' at the start of its ramps, so every bridge is a d_to_real and real_to_v pair.
* real_to_v sets no breakpoint, so a marker with corners 1 ns before, at and 1 ns after the start
* of every output ramp makes ngspice cross each ramp in small steps. Taken inside one 10 ns step, a
* 1.3 V edge threw Newton's guesses at VGG so far negative that the transistor model returned NaN.
* The corners follow the sequencer's schedule in test mode with RST_N released at 2 us: the
* transfer gates close at 2.767 us for the line clear and open again in the first bin at 22.63 us,
* and every 4 us bin changes outputs 12 ns after the rising clock edge of phases 0, 1, 2, 3, 5, 6,
* 7, 8, 11, 12 and 14 and after the falling edge in phases 3, 6, 8 and 10. Clock edges that change
* no output get no corner, because each corner costs the run about 17 time points.
* tests/marker.test checks the corners against the sequencer's own edges.
vseq_edges seq_edges 0 pwl(0n 0 2766n 0 2767n 0.1 2768n 0 22641n 0 22642n 0.1 22643n 0 22766n 0
+ 22767n 0.1 22768n 0 22891n 0 22892n 0.1 22893n 0 23141n 0 23142n 0.1 23143n 0 23391n 0
+ 23392n 0.1 23393n 0 23516n 0 23517n 0.1 23518n 0 23891n 0 23892n 0.1 23893n 0 24141n 0
+ 24142n 0.1 24143n 0 24266n 0 24267n 0.1 24268n 0 24391n 0 24392n 0.1 24393n 0 24641n 0
+ 24642n 0.1 24643n 0 24766n 0 24767n 0.1 24768n 0 25266n 0 25267n 0.1 25268n 0 25391n 0
+ 25392n 0.1 25393n 0 25641n 0 25642n 0.1 25643n 0 26141n 0 26142n 0.1 26143n 0 26641n 0
+ 26642n 0.1 26643n 0 26891n 0 26892n 0.1 26893n 0 27141n 0 27142n 0.1 27143n 0 27391n 0
+ 27392n 0.1 27393n 0 27516n 0 27517n 0.1 27518n 0 27891n 0 27892n 0.1 27893n 0 28141n 0
+ 28142n 0.1 28143n 0 28266n 0 28267n 0.1 28268n 0 28391n 0 28392n 0.1 28393n 0 28641n 0
+ 28642n 0.1 28643n 0 28766n 0 28767n 0.1 28768n 0 29266n 0 29267n 0.1 29268n 0 29391n 0
+ 29392n 0.1 29393n 0 29641n 0 29642n 0.1 29643n 0 30141n 0 30142n 0.1 30143n 0 30641n 0) r=26641n
rseq_edges seq_edges 0 1meg
aseq_phi1_level seq_phi1 NULL seq_phi1_level seq_level
aseq_phi1_bridge seq_phi1_level phi1_b seq_bridge
aseq_phi2_level seq_phi2 NULL seq_phi2_level seq_level
aseq_phi2_bridge seq_phi2_level phi2_b seq_bridge
aseq_phi3_level seq_phi3 NULL seq_phi3_level seq_level
aseq_phi3_bridge seq_phi3_level phi3_b seq_bridge
aseq_rst_level seq_rst NULL seq_rst_level seq_level
aseq_rst_bridge seq_rst_level rst_b seq_bridge
aseq_rstr_level seq_rstr NULL seq_rstr_level seq_level
aseq_rstr_bridge seq_rstr_level rstr_b seq_bridge
aseq_smp_level seq_smp NULL seq_smp_level seq_level
aseq_smp_bridge seq_smp_level smp_b seq_bridge
aseq_valid_level seq_valid NULL seq_valid_level seq_level
aseq_valid_bridge seq_valid_level valid_b seq_bridge
aseq_tg1_level seq_tg1 NULL seq_tg1_level seq_level
aseq_tg1_bridge seq_tg1_level tg1_b seq_bridge
aseq_tg2_level seq_tg2 NULL seq_tg2_level seq_level
aseq_tg2_bridge seq_tg2_level tg2_b seq_bridge
.model seq_level d_to_real zero=0 one='vddd' delay=1p
.model seq_bridge real_to_v gain=1 transition_time=1n
rseq1 phi1_b phi1d 2k
rseq2 phi2_b phi2d 2k
rseq3 phi3_b phi3d 2k
rseq4 rst_b rstd 2k
rseq5 rstr_b rstrd 2k
rseq6 smp_b smpd 2k
rseq7 valid_b valid 2k
rseq8 tg1_b tg1d 2k
rseq9 tg2_b tg2d 2k
cseq7 valid 0 20f
