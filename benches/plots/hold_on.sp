* bhira-mux dynamic hold over 2 ms
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice


* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* reset at 1 us, dynamic select at 2 us, no hold current
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON 0 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF 0 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus idle
VBUS SRC 0 2.5
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(xcore.g) v(xcore.cs)
echo "hold_on: transient to 2.003 ms"
tran 10n 2.003m 0 1u
let vgs = v(xcore.g) - v(xcore.cs)

* sample the held gate after the set pulse ends at 2.18 us
let v_release = 1e30
let v_500us = 1e30
let v_1ms = 1e30
let v_2ms = 1e30
meas tran v_release find vgs at=2.2u
meas tran v_500us find vgs at=502.2u
meas tran v_1ms find vgs at=1002.2u
meas tran v_2ms find vgs at=2002.2u
if v_release > 1e29 | v_500us > 1e29 | v_1ms > 1e29 | v_2ms > 1e29
  echo "hold_on: a measure did not run"
  quit 1
end
if v_release < 1
  echo "hold_on: switch did not turn on, vgs = $&v_release"
  quit 1
end
echo "vgs_release_v = $&v_release"
let droop_500us = 100 * (v_release - v_500us) / v_release
let droop_1ms = 100 * (v_release - v_1ms) / v_release
let droop_2ms = 100 * (v_release - v_2ms) / v_release
echo "droop_500us_pct = $&droop_500us"
echo "droop_1ms_pct = $&droop_1ms"
echo "droop_2ms_pct = $&droop_2ms"

* time to the specification's 10 % droop, when it is reached within 2 ms
let v_limit = 0.9 * v_release
let hold_10pct = -1
meas tran hold_10pct when vgs=$&v_limit fall=1
if hold_10pct > 0
  let hold_us = (hold_10pct - 2.2e-6) * 1e6
  echo "hold_10pct_us = $&hold_us"
else
  echo "hold_on: the droop stays under 10 % for 2 ms"
end
.endc
.end
