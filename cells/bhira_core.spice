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
XRCS1 BUS RCS VSS sky130_fd_pr__res_high_po w=0.35 l=540
XRCS2 RCS CS VSS sky130_fd_pr__res_high_po w=0.35 l=540
* The capacitor slows the tie to about 0.5 us, so CS cannot follow a blocked burst above
* the element and forward-bias M1's body diode.
XCCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire estimates
CWD D VSS 3f
CWG G VSS 5f
CWGB GB VSS 3f
CWCS CS VSS 5f
.ends bhira_core
