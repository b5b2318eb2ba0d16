* bhira-mux dynamic-mode gate droop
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
echo "droop: transient to 203 us"
tran 5n 203u
let vgs = v(xcore.g) - v(xcore.cs)

* sample the held gate after the set pulse ends at 2.18 us
let v_release = 1e30
let v_10us = 1e30
let v_50us = 1e30
let v_200us = 1e30
meas tran v_release find vgs at=2.2u
meas tran v_10us find vgs at=12.2u
meas tran v_50us find vgs at=52.2u
meas tran v_200us find vgs at=202.2u

* report only if every measure ran
if v_release > 1e29 | v_10us > 1e29 | v_50us > 1e29 | v_200us > 1e29
  echo "droop: a measure did not run"
  quit 1
end
if v_release < 1
  echo "droop: switch did not turn on, vgs = $&v_release"
  quit 1
end
let cgate = 80e-15
let droop = abs(100 * (v_release - v_200us) / v_release)
let leak = abs(cgate * (v_50us - v_200us) / 150e-6) * 1e12
echo "vgs_release_v = $&v_release"
echo "vgs_10us_v = $&v_10us"
echo "vgs_50us_v = $&v_50us"
echo "vgs_200us_v = $&v_200us"
echo "leak_pa = $&leak"
echo "droop_pct = $&droop"
.endc
.end
