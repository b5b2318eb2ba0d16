* bhira-mux hold of the off state in dynamic mode
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers
* Reset at 1 us, dynamic select at 2 us and dynamic deselect at 10 us, no hold current.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 10000n 0 10001n {vdd} 10040n {vdd} 10041n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON 0 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF 0 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus idle, with an 8-cycle 4 Vpp burst at 3.5 MHz 200 us after the deselect
VBUS SRC 0 PWL(0 2.5 210000n 2.5 210010.0n 4.5 210132.9n 4.5 210152.9n 0.5 210275.7n 0.5 210295.7n
+ 4.5 210418.6n 4.5 210438.6n 0.5 210561.4n 0.5 210581.4n 4.5 210704.3n 4.5 210724.3n 0.5 210847.1n
+ 0.5 210867.1n 4.5 210990.0n 4.5 211010.0n 0.5 211132.9n 0.5 211152.9n 4.5 211275.7n 4.5 211295.7n
+ 0.5 211418.6n 0.5 211438.6n 4.5 211561.4n 4.5 211581.4n 0.5 211704.3n 0.5 211724.3n 4.5 211847.1n
+ 4.5 211867.1n 0.5 211990.0n 0.5 212010.0n 4.5 212132.9n 4.5 212152.9n 0.5 212275.7n 0.5 212285.7n
+ 2.5)
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(xcore.g) v(xcore.gb) v(xcore.cs)
echo "hold_off: transient to 215 us"
tran 10n 215u
let vgs = v(xcore.g) - v(xcore.cs)
let vgbs = v(xcore.gb) - v(xcore.cs)

* sample the latch after the reset pulse ends at 10.04 us
let gb_peak = 1e30
let gb_100us = 1e30
let g_100us = 1e30
let gb_200us = 1e30
let g_burst = 1e30
meas tran gb_peak max vgbs from=10u to=11u
meas tran gb_100us find vgbs at=110u
meas tran g_100us find vgs at=110u
meas tran gb_200us find vgbs at=210u
meas tran g_burst max vgs from=210u to=215u
if gb_peak > 1e29 | gb_100us > 1e29 | g_100us > 1e29 | gb_200us > 1e29 | g_burst > 1e29
  echo "hold_off: a measure did not run"
  quit 1
end
echo "gb_peak_v = $&gb_peak"
echo "gb_100us_v = $&gb_100us"
echo "g_100us_v = $&g_100us"
echo "gb_200us_v = $&gb_200us"
echo "g_burst_v = $&g_burst"

* GB may stay above 1 V, so its crossing is printed only when found
let gb_1v = 1e30
meas tran gb_1v when vgbs=1 fall=1 from=10.1u to=210u
if gb_1v < 1e29
  let gb_1v_us = (gb_1v - 10e-6)*1e6
  echo "gb_1v_us = $&gb_1v_us"
else
  echo "hold_off: GB stays above 1 V"
end

set wr_singlescale
set wr_vecnames
wrdata hold_off.dat vgs vgbs
.endc
.end
