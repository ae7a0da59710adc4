* Sequencer in the digital domain
* The deck links build/rtl/sequencer_cosim.vvp into its run folder before the transient.
aseq_in [rst_n test] [seq_rst_n seq_test] seq_in_bridge
.model seq_in_bridge adc_bridge in_low='0.3*vddd' in_high='0.7*vddd'
aseq [seq_rst_n seq_test] [seq_phi1 seq_phi2 seq_phi3 seq_rst seq_rstr seq_smp seq_valid seq_tg1 seq_tg2 seq_clk] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"]

* Output cells and bridges with cell-like edges and drive
* The buffers move every analog edge 5 ns off the Icarus event that caused it.
aseq_buf1 seq_phi1 seq_phi1_q seq_cell
aseq_buf2 seq_phi2 seq_phi2_q seq_cell
aseq_buf3 seq_phi3 seq_phi3_q seq_cell
aseq_buf4 seq_rst seq_rst_q seq_cell
aseq_buf5 seq_rstr seq_rstr_q seq_cell
aseq_buf6 seq_smp seq_smp_q seq_cell
aseq_buf7 seq_valid seq_valid_q seq_cell
aseq_buf8 seq_tg1 seq_tg1_q seq_cell
aseq_buf9 seq_tg2 seq_tg2_q seq_cell
.model seq_cell d_buffer rise_delay=5n fall_delay=5n
aseq_out [seq_phi1_q seq_phi2_q seq_phi3_q seq_rst_q seq_rstr_q seq_smp_q seq_valid_q seq_tg1_q seq_tg2_q]
+ [phi1_b phi2_b phi3_b rst_b rstr_b smp_b valid_b tg1_b tg2_b] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high='vddd' t_rise=1n t_fall=1n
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
