* bhira-mux top level

.subckt bhira_mux XDCR BUS CLK RST_N SEL MODE VHV VDD VSS
* sequencer, from the synthesised netlist
XSEQ CLK RST_N SEL MODE SET RST HON HOFF VDD VSS bhira_sequencer

XBIAS NBIAS VHV VDD VSS bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS bhira_core
.ends bhira_mux
