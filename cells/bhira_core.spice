* bhira-mux switch core

.subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
XSW XDCR BUS G CS VHV VSS bhira_switch
XDRV SET RST HON HOFF NBIAS D G GB CS VHV VDD VSS bhira_driver

* clamps on the island
XCLD D CS bhira_clamp
XCLGB GB CS bhira_clamp

* common source tie
* About 1 Mohm from BUS keeps the floating CS at the bus level while the switch is off.
* Without it the small surplus of the hold-off push walks the island, and the element
* with it, by tens of mV over 100 us.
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
XRCS18 RCS17 CS VSS sky130_fd_pr__res_high_po_0p35 l=60
* The capacitor slows the tie to about 0.5 us, so CS cannot follow a blocked burst above
* the element and forward-bias M1's body diode.
XCCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends bhira_core
