* bhira-mux element drift in a long static off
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
* Reset at 1 us, static select at 2 us so the element starts at the bus level, static
* deselect at 10 us, then 2 ms of static off with the bus idle.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 10000n 0 10001n {vdd} 10040n {vdd} 10041n 0)
VHONIN HONIN 0 PWL(0 0 2200n 0 2201n {vdd} 9980n {vdd} 9981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 1060n 0 1061n {vdd} 1980n {vdd} 1981n 0 10060n 0 10061n {vdd})
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus idle
VBUS SRC 0 2.5
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(XDCR) v(BUS) v(xcore.cs)
echo "off_drift: transient to 2.02 ms"
tran 10n 2.02m 0 1u
let offset = v(XDCR) - v(BUS)
let cs_offset = v(xcore.cs) - v(BUS)

* element against the bus 10 us after the deselect and 2 ms later
let start = 1e30
let stop = 1e30
let at_500us = 1e30
let cs_stop = 1e30
meas tran start find offset at=20u
meas tran at_500us find offset at=520u
meas tran stop find offset at=2.02m
meas tran cs_stop find cs_offset at=2.02m
if start > 1e29 | stop > 1e29 | at_500us > 1e29 | cs_stop > 1e29
  echo "off_drift: a measure did not run"
  quit 1
end
let drift_500us = 1e3 * abs(at_500us - start)
let drift = 1e3 * abs(stop - start)
let cs_v = abs(cs_stop)
echo "drift_500us_mv = $&drift_500us"
echo "cs_below_bus_v = $&cs_v"
echo "drift_mv = $&drift"
.endc
.end
