* bhira-mux element level and reselect after long offs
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
* Reset at 1 us and a static select at 2 us, so the element starts at the bus level. A static
* deselect at 10 us starts 20 ms of static off, and a static reselect ends it at 20.010 ms.
* HON drops at 20.030 ms as the mode turns dynamic, a dynamic deselect at 20.040 ms starts
* 20 ms of dynamic off, and a dynamic reselect ends it at 40.040 ms. The extra SETIN points
* 0.3 us before each reselect put a time step there, where the element's level is taken.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0 20009700n 0 20010000n 0 20010001n {vdd} 20010180n {vdd} 20010181n 0
+ 40039700n 0 40040000n 0 40040001n {vdd} 40040180n {vdd} 40040181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 10000n 0 10001n {vdd} 10040n {vdd} 10041n 0
+ 20040000n 0 20040001n {vdd} 20040040n {vdd} 20040041n 0)
VHONIN HONIN 0 PWL(0 0 2200n 0 2201n {vdd} 9980n {vdd} 9981n 0 20010200n 0 20010201n {vdd} 20030000n {vdd} 20030001n 0)
VHOFFIN HOFFIN 0 PWL(0 0 1060n 0 1061n {vdd} 1980n {vdd} 1981n 0 10060n 0 10061n {vdd} 20009980n {vdd} 20009981n 0)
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

* The bus is idle through both offs, so the step may grow to 2 us between the pulse edges.
echo "off_drift: transient to 40.045 ms"
tran 10n 40.045m 0 2u
rusage
let offset = v(XDCR) - v(BUS)
let cs_offset = v(xcore.cs) - v(BUS)

* each off from 10 us after its deselect to its reselect
compose deselects values 10u 20.040m
compose selects values 20.010m 40.040m
let failed = 0
let drift = 0
let reselect = 0
let k = 0
while k < 2
  let t_start = deselects[k] + 10u
  let t_select = selects[k]
  let t_before = t_select - 0.3u
  let t_end = t_select + 2.5u
  let start = 1e30
  let stop = 1e30
  let cs_stop = 1e30
  let base = 1e30
  let high = 1e30
  let low = 1e30
  meas tran start find offset at=$&t_start
  meas tran stop avg offset from=$&t_before to=$&t_select
  meas tran cs_stop avg cs_offset from=$&t_before to=$&t_select
  meas tran base avg v(XDCR) from=$&t_before to=$&t_select
  meas tran high max v(XDCR) from=$&t_select to=$&t_end
  meas tran low min v(XDCR) from=$&t_select to=$&t_end
  if start > 1e29 | stop > 1e29 | cs_stop > 1e29 | base > 1e29 | high > 1e29 | low > 1e29
    echo "off_drift: a measure of off $&k did not run"
    let failed = failed + 1
  else
    let drift_mv = 1e3 * abs(stop - start)
    let glitch_mv = 1e3 * max(abs(high - base), abs(low - base))
    let element_mv = 1e3 * stop
    let drift = max(drift, drift_mv)
    let reselect = max(reselect, glitch_mv)
    if k = 0
      echo "static_element_mv = $&element_mv"
      echo "static_cs_v = $&cs_stop"
      echo "static_drift_mv = $&drift_mv"
      echo "static_reselect_mv = $&glitch_mv"
    else
      echo "dynamic_element_mv = $&element_mv"
      echo "dynamic_cs_v = $&cs_stop"
      echo "dynamic_drift_mv = $&drift_mv"
      echo "dynamic_reselect_mv = $&glitch_mv"
    end
  end
  let k = k + 1
end

if failed > 0
  quit 1
end
echo "drift_mv = $&drift"
echo "reselect_mv = $&reselect"
.endc
.end
