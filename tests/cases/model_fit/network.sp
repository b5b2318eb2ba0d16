* bhira-mux off-state network with known elements
* Source of ac_xdcr.txt and ac_bus.txt: XDCR and BUS to cs and g, g to cs with the
* latch conductance, cs and g to ground, the CS tie and a shunt at each pin.
VX XDCR 0 DC 0 AC 1
VB BUS 0 DC 0 AC 0
VMIM MIM 0 DC 0 AC 1
CMIM MIM 0 500f
CXCS XDCR cs 8f
CBCS BUS cs 3f
RTIE BUS cs 1Meg
CCS cs 0 700f
CXG XDCR g 10f
CBG BUS g 12f
CGCS g cs 80f
RLATCH g cs 40k
CGND g 0 10f
CXVSS XDCR 0 1f
CBVSS BUS 0 50f

.control
set num_threads=1
ac lin 40 0.5meg 20meg
wrdata ac_xdcr.raw i(VX) i(VB) v(cs) v(g) i(VMIM)
alter VX acmag=0
alter VB acmag=1
ac lin 40 0.5meg 20meg
wrdata ac_bus.raw i(VX) i(VB) v(cs) v(g)
.endc
.end
