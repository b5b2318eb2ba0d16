* bhira-mux dynamic off after a deselect, and a burst 2 ms later
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses of the dynamic mode through kit buffers: no hold current at any time
* Reset at 1 us, a select at 2 us with the element at the bus level, and a deselect at 3 us
* that starts 2 ms of dynamic off. The deselect is the sequencer's two-cycle reset pulse.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 3000n 0 3001n {vdd} 3040n {vdd} 3041n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON 0 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF 0 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus idle at 2.5 V, then an 8-cycle 4 Vpp burst at 3.5 MHz from 2003 us
* The burst is 2 sin(2 pi k/32) V at 32 points a cycle, k = 0 to 256, on the 2.5 V idle level, delayed by td.
VBUS SRC BURST 2.5
VBURST BURST 0 PWL(0.00n 0 8.93n 0.3902 17.86n 0.7654 26.79n 1.1111 35.71n 1.4142
+ 44.64n 1.6629 53.57n 1.8478 62.50n 1.9616 71.43n 2.0000 80.36n 1.9616 89.29n 1.8478
+ 98.21n 1.6629 107.14n 1.4142 116.07n 1.1111 125.00n 0.7654 133.93n 0.3902 142.86n 0.0000
+ 151.79n -0.3902 160.71n -0.7654 169.64n -1.1111 178.57n -1.4142 187.50n -1.6629
+ 196.43n -1.8478 205.36n -1.9616 214.29n -2.0000 223.21n -1.9616 232.14n -1.8478
+ 241.07n -1.6629 250.00n -1.4142 258.93n -1.1111 267.86n -0.7654 276.79n -0.3902
+ 285.71n 0.0000 294.64n 0.3902 303.57n 0.7654 312.50n 1.1111 321.43n 1.4142 330.36n 1.6629
+ 339.29n 1.8478 348.21n 1.9616 357.14n 2.0000 366.07n 1.9616 375.00n 1.8478 383.93n 1.6629
+ 392.86n 1.4142 401.79n 1.1111 410.71n 0.7654 419.64n 0.3902 428.57n 0.0000 437.50n -0.3902
+ 446.43n -0.7654 455.36n -1.1111 464.29n -1.4142 473.21n -1.6629 482.14n -1.8478
+ 491.07n -1.9616 500.00n -2.0000 508.93n -1.9616 517.86n -1.8478 526.79n -1.6629
+ 535.71n -1.4142 544.64n -1.1111 553.57n -0.7654 562.50n -0.3902 571.43n 0.0000
+ 580.36n 0.3902 589.29n 0.7654 598.21n 1.1111 607.14n 1.4142 616.07n 1.6629 625.00n 1.8478
+ 633.93n 1.9616 642.86n 2.0000 651.79n 1.9616 660.71n 1.8478 669.64n 1.6629 678.57n 1.4142
+ 687.50n 1.1111 696.43n 0.7654 705.36n 0.3902 714.29n 0.0000 723.21n -0.3902 732.14n -0.7654
+ 741.07n -1.1111 750.00n -1.4142 758.93n -1.6629 767.86n -1.8478 776.79n -1.9616
+ 785.71n -2.0000 794.64n -1.9616 803.57n -1.8478 812.50n -1.6629 821.43n -1.4142
+ 830.36n -1.1111 839.29n -0.7654 848.21n -0.3902 857.14n 0.0000 866.07n 0.3902 875.00n 0.7654
+ 883.93n 1.1111 892.86n 1.4142 901.79n 1.6629 910.71n 1.8478 919.64n 1.9616 928.57n 2.0000
+ 937.50n 1.9616 946.43n 1.8478 955.36n 1.6629 964.29n 1.4142 973.21n 1.1111 982.14n 0.7654
+ 991.07n 0.3902 1000.00n 0.0000 1008.93n -0.3902 1017.86n -0.7654 1026.79n -1.1111
+ 1035.71n -1.4142 1044.64n -1.6629 1053.57n -1.8478 1062.50n -1.9616 1071.43n -2.0000
+ 1080.36n -1.9616 1089.29n -1.8478 1098.21n -1.6629 1107.14n -1.4142 1116.07n -1.1111
+ 1125.00n -0.7654 1133.93n -0.3902 1142.86n 0.0000 1151.79n 0.3902 1160.71n 0.7654
+ 1169.64n 1.1111 1178.57n 1.4142 1187.50n 1.6629 1196.43n 1.8478 1205.36n 1.9616
+ 1214.29n 2.0000 1223.21n 1.9616 1232.14n 1.8478 1241.07n 1.6629 1250.00n 1.4142
+ 1258.93n 1.1111 1267.86n 0.7654 1276.79n 0.3902 1285.71n 0.0000 1294.64n -0.3902
+ 1303.57n -0.7654 1312.50n -1.1111 1321.43n -1.4142 1330.36n -1.6629 1339.29n -1.8478
+ 1348.21n -1.9616 1357.14n -2.0000 1366.07n -1.9616 1375.00n -1.8478 1383.93n -1.6629
+ 1392.86n -1.4142 1401.79n -1.1111 1410.71n -0.7654 1419.64n -0.3902 1428.57n 0.0000
+ 1437.50n 0.3902 1446.43n 0.7654 1455.36n 1.1111 1464.29n 1.4142 1473.21n 1.6629
+ 1482.14n 1.8478 1491.07n 1.9616 1500.00n 2.0000 1508.93n 1.9616 1517.86n 1.8478
+ 1526.79n 1.6629 1535.71n 1.4142 1544.64n 1.1111 1553.57n 0.7654 1562.50n 0.3902
+ 1571.43n 0.0000 1580.36n -0.3902 1589.29n -0.7654 1598.21n -1.1111 1607.14n -1.4142
+ 1616.07n -1.6629 1625.00n -1.8478 1633.93n -1.9616 1642.86n -2.0000 1651.79n -1.9616
+ 1660.71n -1.8478 1669.64n -1.6629 1678.57n -1.4142 1687.50n -1.1111 1696.43n -0.7654
+ 1705.36n -0.3902 1714.29n 0.0000 1723.21n 0.3902 1732.14n 0.7654 1741.07n 1.1111
+ 1750.00n 1.4142 1758.93n 1.6629 1767.86n 1.8478 1776.79n 1.9616 1785.71n 2.0000
+ 1794.64n 1.9616 1803.57n 1.8478 1812.50n 1.6629 1821.43n 1.4142 1830.36n 1.1111
+ 1839.29n 0.7654 1848.21n 0.3902 1857.14n 0.0000 1866.07n -0.3902 1875.00n -0.7654
+ 1883.93n -1.1111 1892.86n -1.4142 1901.79n -1.6629 1910.71n -1.8478 1919.64n -1.9616
+ 1928.57n -2.0000 1937.50n -1.9616 1946.43n -1.8478 1955.36n -1.6629 1964.29n -1.4142
+ 1973.21n -1.1111 1982.14n -0.7654 1991.07n -0.3902 2000.00n 0.0000 2008.93n 0.3902
+ 2017.86n 0.7654 2026.79n 1.1111 2035.71n 1.4142 2044.64n 1.6629 2053.57n 1.8478
+ 2062.50n 1.9616 2071.43n 2.0000 2080.36n 1.9616 2089.29n 1.8478 2098.21n 1.6629
+ 2107.14n 1.4142 2116.07n 1.1111 2125.00n 0.7654 2133.93n 0.3902 2142.86n 0.0000
+ 2151.79n -0.3902 2160.71n -0.7654 2169.64n -1.1111 2178.57n -1.4142 2187.50n -1.6629
+ 2196.43n -1.8478 2205.36n -1.9616 2214.29n -2.0000 2223.21n -1.9616 2232.14n -1.8478
+ 2241.07n -1.6629 2250.00n -1.4142 2258.93n -1.1111 2267.86n -0.7654 2276.79n -0.3902
+ 2285.71n 0.0000) td=2003u
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(XDCR) v(BUS) v(xcore.g) v(xcore.gb) v(xcore.d) v(xcore.cs) v(xcore.rk4)

* The bus is idle through the off, so the step may grow to 2 us there. The burst's points
* are breakpoints, a step under 9 ns.
echo "dynamic_off: transient to 2006 us"
tran 10n 2006u 0 2u
rusage

* Gmin stepping can settle on a false operating point, and Newton can jump in the transient
* onto a false branch, of the kit's res_xhigh_po model with a keeper bar thousands of volts
* across. The keeper's middle node lies between BUS and XDCR, so above 11 V (VHV is at most
* 10 V) it is on that branch, and the run stops.
let keeper_node = abs(v(xcore.rk4))
let keeper_max = 1e30
meas tran keeper_max max keeper_node from=0 to=2006u
if keeper_max > 11
  echo "dynamic_off: the keeper's middle node reached $&keeper_max V, a false branch of the res_xhigh_po model"
  quit 1
end

* latch state 3 us after the deselect pulse and at the end of the off
let gcs = v(xcore.g) - v(xcore.cs)
let gbcs = v(xcore.gb) - v(xcore.cs)
let dcs = v(xcore.d) - v(xcore.cs)
let gate_early = 1e30
let gb_early = 1e30
let d_early = 1e30
let gate_late = 1e30
let gb_late = 1e30
let d_late = 1e30
meas tran gate_early find gcs at=6.04u
meas tran gb_early find gbcs at=6.04u
meas tran d_early find dcs at=6.04u
meas tran gate_late find gcs at=2002.9u
meas tran gb_late find gbcs at=2002.9u
meas tran d_late find dcs at=2002.9u
if gate_early > 1e29 | gb_early > 1e29 | d_early > 1e29 | gate_late > 1e29 | gb_late > 1e29 | d_late > 1e29
  echo "dynamic_off: a latch measure did not run"
  quit 1
end
echo "gb_3us_v = $&gb_early"
echo "d_3us_v = $&d_early"
echo "gate_3us_v = $&gate_early"
echo "gate_2ms_v = $&gate_late"
echo "gb_2ms_v = $&gb_late"
echo "d_2ms_v = $&d_late"

* Isolation: the 3.5 MHz part of bus and element over cycles 2 to 8, and the peak-to-peak
* ratio over the burst and 0.5 us after it, as the datasheet gives it.
let f = 3.5e6
let t_from = 2003u + 1/f
let t_to = 2003u + 8/f
let t_pp = 2003u + 8/f + 0.5u
let wt = 2*pi*f*time
let bus_c = v(BUS)*cos(wt)
let bus_s = v(BUS)*sin(wt)
let el_c = v(XDCR)*cos(wt)
let el_s = v(XDCR)*sin(wt)
let bc = 1e30
let bs = 1e30
let ec = 1e30
let es = 1e30
let bus_pp = -1
let element_pp = -1
meas tran bc integ bus_c from=$&t_from to=$&t_to
meas tran bs integ bus_s from=$&t_from to=$&t_to
meas tran ec integ el_c from=$&t_from to=$&t_to
meas tran es integ el_s from=$&t_from to=$&t_to
meas tran bus_pp pp v(BUS) from=2003u to=$&t_pp
meas tran element_pp pp v(XDCR) from=2003u to=$&t_pp
if bc > 1e29 | bs > 1e29 | ec > 1e29 | es > 1e29 | bus_pp <= 0 | element_pp <= 0
  echo "dynamic_off: an isolation measure did not run"
  quit 1
end
let bus_amp = sqrt(bc^2 + bs^2)
let el_amp = sqrt(ec^2 + es^2)
if el_amp <= 0
  echo "dynamic_off: no 3.5 MHz part at the element"
  quit 1
end
let iso = 20*log10(bus_amp/el_amp)
let iso_pp = 20*log10(bus_pp/element_pp)
echo "dynamic_off: bus $&bus_pp Vpp, element $&element_pp Vpp"
echo "iso_pp_db = $&iso_pp"
echo "iso_db = $&iso"
.endc
.end
