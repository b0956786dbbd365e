* Wake sequencer co-simulation

.subckt sequencer VDDC VSS CLK RST_N EN pg_raw en_bias en_loop PGOOD TRIM3 TRIM2 TRIM1 TRIM0 trim_q3 trim_q2 trim_q1 trim_q0

* Buffer the inputs
* CLK goes straight to the model, with no buffer or pin load. A kit buffer on
* CLK took four fifths of the wake bench's run time, and a 5 fF pin load alone
* still held the time step to picoseconds after every clock edge. Neither
* shows anything that EN and RST_N don't.
xrst rst_b RST_N VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only
xen en_b EN VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only
xtrim3 trim3_b TRIM3 VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only
xtrim2 trim2_b TRIM2 VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only
xtrim1 trim1_b TRIM1 VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only
xtrim0 trim0_b TRIM0 VDDC VSS sg13g2_buf_1 ; smallest buffer, gate load only

* Gate pg_raw with en_bias
* The comparator output is undefined in shutdown, so en_bias low holds the
* series NMOS of the gate off and no current flows from pg_raw into VDDC.
xpg pg_b pg_raw en_bias VDDC VSS sg13g2_and2_1 ; smallest gate, gate load only

* Sense buffered inputs at half of VDDC
.model seq_in adc_bridge in_low={vddc/2} in_high={vddc/2}
ain [%vd(CLK VSS) %vd(rst_b VSS) %vd(en_b VSS) %vd(pg_b VSS)
+ %vd(trim3_b VSS) %vd(trim2_b VSS) %vd(trim1_b VSS) %vd(trim0_b VSS)]
+ [d_clk d_rst_n d_en d_pg_raw d_trim3 d_trim2 d_trim1 d_trim0] seq_in

* Run the RTL in Icarus
* The shim lists the inputs, then the outputs, in the module's port order,
* and each vector from its left index, so trim[3] comes before trim[0].
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"]
aseq [d_clk d_rst_n d_en d_pg_raw d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_en_bias d_en_loop d_pgood d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0] seq_rtl

* Drive outputs through kit buffers
* dac_bridge levels cannot follow a supply, so they are fixed at 0 V and
* 1.2 V, and the buffers on VDDC restore the real levels.
.model seq_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6
aout [d_en_bias d_en_loop d_pgood d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0]
+ [bias_a loop_a pgood_a trim_q3_a trim_q2_a trim_q1_a trim_q0_a] seq_out
xbias en_bias bias_a VDDC VSS sg13g2_buf_2 ; drives level shifter and pg gate
xloop en_loop loop_a VDDC VSS sg13g2_buf_2 ; drives level shifter
xpgood PGOOD pgood_a VDDC VSS sg13g2_buf_2 ; drives the SoC input
xtrimq3 trim_q3 trim_q3_a VDDC VSS sg13g2_buf_1 ; drives switch gates in the divider
xtrimq2 trim_q2 trim_q2_a VDDC VSS sg13g2_buf_1 ; drives switch gates in the divider
xtrimq1 trim_q1 trim_q1_a VDDC VSS sg13g2_buf_1 ; drives switch gates in the divider
xtrimq0 trim_q0 trim_q0_a VDDC VSS sg13g2_buf_1 ; drives switch gates in the divider

.ends sequencer
