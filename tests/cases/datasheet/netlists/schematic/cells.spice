* The cells of bench ron
* bhira_core
.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
.ends bhira_core
