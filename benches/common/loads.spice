* bench loads

* element with its probe
* BVD branch resonates at 3.5 MHz
.subckt bhira_element XDCR VSS
C0 XDCR VSS 16p
R1 XDCR n1 1.5k
C1 n1 n2 4p
L1 n2 VSS 0.517m
CPROBE XDCR VSS 2.6p
.ends bhira_element

* bus source impedance and cable
* The cable is a few metres, electrically short at 3.5 MHz, so it is lumped; an LC ladder rang at 130 MHz and held the time step near 0.5 ns.
.subckt bhira_bus SRC BUS VSS
RS SRC BUS 50
CCABLE BUS VSS 100p
.ends bhira_bus
