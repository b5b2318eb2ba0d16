* bhira-mux switch pair

.subckt bhira_switch XDCR BUS G CS VHV VSS
* pass pair
* W from the on-resistance at the lowest held Vgs (ff, 70 C) with 20 % margin
XM1 XDCR G CS CS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=24 nf=4 ad=3.6 as=3.6 pd=30 ps=30
XM2 BUS G CS CS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=24 nf=4 ad=3.6 as=3.6 pd=30 ps=30

.ends bhira_switch
