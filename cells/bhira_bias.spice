* bhira-mux bias reference

.subckt bhira_bias NBIAS VHV VDD VSS
* mirror at VDD
* 5 V devices at several volts lose a third of their current to the body, so the reference stays on VDD
XP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XP2 NBIAS PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* beta multiplier
* MA diode, MB with R_S is the unit leg that the driver copies
XMA NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMB PG NBIAS RS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRS RS VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* start-up
* SU sits at VDD until NBIAS turns MK on, then MS pulls no current
XLK SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMK SU NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMS PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

* NBIAS reservoir
* holds the copies' gate while pulse legs switch
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bhira_bias
