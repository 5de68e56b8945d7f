* Sequencer for transients: the RTL co-simulated through d_cosim, with kit-cell input loads and output driver
.subckt alyto_seq CLK32 PD ACT READY VDD VSS

* INPUT LOADS
XLCLK CLK32 VSS VSS VDD VDD clk_load sky130_fd_sc_hd__inv_1
XLPD PD VSS VSS VDD VDD pd_load sky130_fd_sc_hd__inv_1
XLACT ACT VSS VSS VDD VDD act_load sky130_fd_sc_hd__inv_1

* CO-SIMULATED RTL
* Bridges switch in 50 ps; their default of 1 ns would delay every edge.
.model seq_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p
.model seqmodel d_cosim simulation="$ROOT/build/seq/alyto_seq_cosim.so" delay=50p
AIN [ACT PD CLK32] [act_d pd_d clk_d] seq_in
ASEQ [act_d pd_d clk_d] [ready_d] seqmodel
AOUT [ready_d] [ready_raw] seq_out

* OUTPUT DRIVER
XOUT ready_raw VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends alyto_seq
