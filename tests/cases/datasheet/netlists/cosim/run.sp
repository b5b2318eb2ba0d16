* run at ss, 1.62 V, 0 C, res high, cap high
.include cells.spice
.subckt bhira_bias NBIAS VHV VDD VSS
.ends bhira_bias
.model seq_logic d_cosim simulation="ivlng" sim_args=["./cosim304"]
