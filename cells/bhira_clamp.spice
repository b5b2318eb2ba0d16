* bhira-mux clamp stack

.subckt bhira_clamp TOP BOT
* three diode-connected devices, bodies on BOT
* Every body sits in the switch p-well on CS, so the upper devices see up to 3 V of source-body bias.
* At w=2 the stack is stiff enough that TOP stays under 4.7 V, end-of-pulse kick included, from
* 7.7 uA at ss, 0 C to 11.9 uA at ff, 70 C. The gate holds about 3 V behind the peak-hold diode.
XM1 TOP TOP N1 BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 N1 N1 N2 BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 N2 N2 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bhira_clamp
