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
* 100 pF in four LC sections of 50 ohm
.subckt bhira_bus SRC BUS VSS
RS SRC n0 50
L1 n0 n1 62.5n
C1 n1 VSS 25p
L2 n1 n2 62.5n
C2 n2 VSS 25p
L3 n2 n3 62.5n
C3 n3 VSS 25p
L4 n3 BUS 62.5n
C4 BUS VSS 25p
.ends bhira_bus
