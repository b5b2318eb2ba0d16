* The cells of the run
* bhira_core, extracted by Magic
.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
.ends bhira_core
.subckt bhira_bias NBIAS VHV VDD VSS
.ends bhira_bias
