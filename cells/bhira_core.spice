* bhira-mux switch core

.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
XSW XDCR BUS G CS VHV VSS bhira_switch
XDRV SET RST HON HOFF NBIAS D G GB CS VHV VDD VSS bhira_driver

* clamps on the island
XCLD D CS bhira_clamp
XCLGB GB CS bhira_clamp

* common source tie
* About 1 Mohm from BUS feeds the floating CS while the switch is off. The hold-off pull exceeds
* the push, and without the tie the difference would walk the island, and the element with it.
* 18 straight bars of 60 um in series
XRCS1 BUS RCS1 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS2 RCS1 RCS2 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS3 RCS2 RCS3 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS4 RCS3 RCS4 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS5 RCS4 RCS5 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS6 RCS5 RCS6 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS7 RCS6 RCS7 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS8 RCS7 RCS8 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS9 RCS8 RCS9 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS10 RCS9 RCS10 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS11 RCS10 RCS11 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS12 RCS11 RCS12 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS13 RCS12 RCS13 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS14 RCS13 RCS14 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS15 RCS14 RCS15 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS16 RCS15 RCS16 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS17 RCS16 RCS17 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS18 RCS17 RT VSS sky130_fd_pr__res_high_po_0p35 l=60

* tie limiter
* The tie feeds CS only while CS sits a threshold under the element, so a blocked burst cannot
* lift CS into M1's body diode and pump the element. The limiter sits in the substrate with its
* body on VSS, because RT lags CS on every edge while the switch is on and, inside the p-well,
* would forward-bias into CS. The tie's resistance sets its current, so it is minimum size.
XMT RT XDCR CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common source restore
* A blocked burst or the limiter leaves CS up to 1.3 V under the bus. D rises a threshold
* ahead of G at each select, so this device brings CS to the bus level from the stiff bus before
* the channels open, and the element supplies none of it. At w=2 it closes a 1.3 V offset in a
* few nanoseconds once D clears its threshold.
XMR BUS D CS CS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CS holds its level against the charge that the set pull draws at its first edge.
XCCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* element keeper
* The one-way tie gives the off element no DC path, so M1's leakage and the island's walk it
* off the bus over milliseconds. About 4 Mohm holds it within a few mV of the bus in both off
* modes and still leaves 46 dB of isolation at 0.5 MHz. res_xhigh_po keeps it to nine 60 um
* bars; its temperature coefficient is lost in ngspice, which matters little here.
XRK1 BUS RK1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK2 RK1 RK2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK3 RK2 RK3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK4 RK3 RK4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK5 RK4 RK5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK6 RK5 RK6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK7 RK6 RK7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK8 RK7 RK8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
XRK9 RK8 XDCR VSS sky130_fd_pr__res_xhigh_po_0p35 l=60

.ends bhira_core
