* bhira-mux element voltage at the select edges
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
* Reset at 1 us, then a select so the element starts at the bus level.
* Static edges at 4 and 10 us, dynamic at 16 and 20 us.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 10000n 0 10001n {vdd} 10180n {vdd} 10181n 0 20000n 0 20001n {vdd} 20180n {vdd} 20181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4000n 0 4001n {vdd} 4040n {vdd} 4041n 0 16000n 0 16001n {vdd} 16040n {vdd} 16041n 0)
VHONIN HONIN 0 PWL(0 0 1680n 0 1681n {vdd} 3980n {vdd} 3981n 0 10180n 0 10181n {vdd} 15980n {vdd} 15981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 4040n 0 4041n {vdd} 9980n {vdd} 9981n 0)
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
set failed = 0
save v(XDCR)
echo "edges: transient to 22.6 us"
tran 2n 22.6u

* peak of each edge against the element just before it
foreach edge 4 10 16 20
  let base_time = $edge*1e-6 - 5e-9
  let from_time = $edge*1e-6
  let to_time = $edge*1e-6 + 2.5e-6
  let base = 1e30
  let high = 1e30
  let low = 1e30
  meas tran base find v(XDCR) at=$&base_time
  meas tran high max v(XDCR) from=$&from_time to=$&to_time
  meas tran low min v(XDCR) from=$&from_time to=$&to_time
  if base > 1e29 | high > 1e29 | low > 1e29
    echo "edges: measure of the edge at $edge us failed"
    set failed = 1
  else
    let peak = 1e3 * max(abs(high - base), abs(low - base))
    echo "edge_{$edge}us_mv = $&peak"
  end
end
if $failed = 1
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata edges.dat v(XDCR)
.endc
.end
