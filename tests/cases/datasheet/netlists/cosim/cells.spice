* The cells of bench ton
* bhira_core, extracted by Magic
.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
.ends bhira_core
