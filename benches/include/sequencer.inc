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
* real_to_v sets no breakpoint, so a marker with corners 1 ns before, at and 1 ns after the
* start of every possible output ramp (12 ns after each clock edge) makes ngspice cross each ramp in
* small steps. Taken inside one 10 ns step, a 1.3 V edge threw Newton's guesses at VGG so far
* negative that the transistor model returned NaN.
vseq_edges seq_edges 0 pwl(0 0 142n 0 143n 0.1 266n 0.9 267n 1 268n 0.9 391n 0.1 392n 0) r=142n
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
