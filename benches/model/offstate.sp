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

* the CS tie's 18 bars alone, 1 V across them
VT T0 0 DC 1
XRT1 T0 T1 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT2 T1 T2 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT3 T2 T3 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT4 T3 T4 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT5 T4 T5 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT6 T5 T6 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT7 T6 T7 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT8 T7 T8 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT9 T8 T9 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT10 T9 T10 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT11 T10 T11 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT12 T11 T12 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT13 T12 T13 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT14 T13 T14 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT15 T14 T15 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT16 T15 T16 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT17 T16 T17 0 sky130_fd_pr__res_high_po_0p35 l=60
XRT18 T17 0 0 sky130_fd_pr__res_high_po_0p35 l=60

* the element keeper alone, as drawn, 1 V across it
VK KX 0 DC 1 AC 1
VKB KB 0 DC 0 AC 0
@KEEPER@

XBIAS NBIAS VHV VDD 0 bhira_bias
@CORE@

.control
set num_threads=1
echo "offstate: operating point"
op
let vgs_off = v(@GATE@) - v(@CS@)
echo "offstate_vgs $&vgs_off"
let tie_ohm = 1 / abs(i(VT))
echo "offstate_tie_ohm $&tie_ohm"
let limit = v(XDCR) - v(@CS@)
echo "offstate_limit_v $&limit"
let keep_ohm = 1 / abs(i(VK))
echo "offstate_keep_ohm $&keep_ohm"

* Hold XDCR 2 V above the idle bus for the AC runs, so the tie limiter, whose gate is
* XDCR, is fully on and the tie is the plain resistor that the network fit expects.
* The keeper alone takes the core keeper's levels, because its resistance depends on the
* voltage across it.
alter VX dc = 4.5
alter VK dc = 4.5
alter VKB dc = 2.5
echo "offstate: XDCR driven"
ac lin 40 0.5meg 20meg
wrdata @XDCR_RUN@ i(VX) i(VB) v(@CS@) v(@GATE@) i(VMIM) i(VK) i(VKB)
alter VX acmag=0
alter VB acmag=1
alter VK acmag=0
alter VKB acmag=1
echo "offstate: BUS driven"
ac lin 40 0.5meg 20meg
wrdata @BUS_RUN@ i(VX) i(VB) v(@CS@) v(@GATE@) i(VK) i(VKB)
.endc
.end
