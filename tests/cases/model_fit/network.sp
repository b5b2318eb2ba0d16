* bhira-mux off-state network with known elements
* Source of ac_xdcr.txt and ac_bus.txt: XDCR and BUS to cs and g, g to cs with the
* latch conductance, cs and g to ground, the CS tie, a shunt at each pin, and the
* element keeper, both in the network and alone.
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

* keeper, with shunts and a bridging capacitance so that all four of its currents differ
RKEEP XDCR KM 2Meg
RKEEPB KM BUS 2Meg
CKEEPM KM 0 6f
CKEEPX XDCR BUS 2f

* the same keeper alone
VK K0 0 DC 0 AC 1
VKB K1 0 DC 0 AC 0
RLONE K0 KL 2Meg
RLONEB KL K1 2Meg
CLONEM KL 0 6f
CLONEX K0 K1 2f

.control
set num_threads=1
ac lin 40 0.5meg 20meg
wrdata ac_xdcr.raw i(VX) i(VB) v(cs) v(g) i(VMIM) i(VK) i(VKB)
alter VX acmag=0
alter VB acmag=1
alter VK acmag=0
alter VKB acmag=1
ac lin 40 0.5meg 20meg
wrdata ac_bus.raw i(VX) i(VB) v(cs) v(g) i(VK) i(VKB)
.endc
.end
