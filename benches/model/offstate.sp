* bhira-mux model bench off-state admittance
@PRELOAD@
.include @HEADER@
.temp @TEMP@
@NETLIST@
.include @ROOT@/cells/bhira_bias.spice
.include @BUFFERS@

* supplies
VHV VHV 0 @VHV@
VDD VDD 0 @VDD@

* static off: HOFF held, no pulse
XBSET 0 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST 0 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON 0 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF VDD 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* both pins at the idle bus level, one driven at a time
VX XDCR 0 DC 2.5 AC 1
VB BUS 0 DC 2.5 AC 0

* the CS tie capacitor alone, at the same corner
XMIM MIM 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
VMIM MIM 0 DC 0 AC 1

XBIAS NBIAS VHV VDD 0 bhira_bias
@CORE@

.control
set num_threads=1
echo "offstate: operating point"
op
let vgs_off = v(@GATE@) - v(@CS@)
echo "offstate_vgs $&vgs_off"
echo "offstate: XDCR driven"
ac lin 40 0.5meg 20meg
wrdata @XDCR_RUN@ i(VX) i(VB) v(@CS@) v(@GATE@) i(VMIM)
alter VX acmag=0
alter VB acmag=1
echo "offstate: BUS driven"
ac lin 40 0.5meg 20meg
wrdata @BUS_RUN@ i(VX) i(VB) v(@CS@) v(@GATE@)
.endc
.end
