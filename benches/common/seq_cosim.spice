* bhira_sequencer through d_cosim

* Run the synthesised netlist in Icarus between bridges and leave through kit
* buffers. Build build/rtl/bhira_sequencer_cosim.vvp first (make cosim).
.subckt bhira_sequencer_cosim CLK RST_N SEL MODE SET RST HON HOFF VDD VSS vdd=1.8

* pins into the logic
Ain [MODE SEL RST_N CLK] [mode_d sel_d rstn_d clk_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* gate netlist, 300 ps stands for the flip-flop clock to output delay
Alogic [mode_d sel_d rstn_d clk_d] [hoff_d hon_d rst_d set_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bhira_sequencer_cosim.vvp"] delay=300p

* logic back to analog
Aout [hoff_d hon_d rst_d set_d] [hoff_q hon_q rst_q set_q] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* kit output buffers
Xset set_q VSS VSS VDD VDD SET sky130_fd_sc_hd__buf_2
Xrst rst_q VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
Xhon hon_q VSS VSS VDD VDD HON sky130_fd_sc_hd__buf_2
Xhoff hoff_q VSS VSS VDD VDD HOFF sky130_fd_sc_hd__buf_2
.ends bhira_sequencer_cosim
