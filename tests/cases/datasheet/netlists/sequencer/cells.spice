* The cells of bench scan
* bhira_core, extracted by Magic
.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
.ends bhira_core
* bhira_bias
.subckt bhira_bias NBIAS VHV VDD VSS
.ends bhira_bias
* sky130_fd_sc_hd__dfrtp_1
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_1
