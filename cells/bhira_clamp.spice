* bhira-mux clamp stack

.subckt bhira_clamp TOP BOT
* three diode-connected devices, bodies on BOT
* Every body sits in the switch p-well on CS, so the upper devices see up to 3 V of source-body bias and their threshold rises with it. Three devices at w=0.75 l=1 hold TOP at 5.3 V for 12 uA at ss, 0 C and still give 4.7 V for 9.6 uA at ff, 70 C.
XM1 TOP TOP N1 BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XM2 N1 N1 N2 BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XM3 N2 N2 BOT BOT sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
.ends bhira_clamp
