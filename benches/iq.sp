* bhira-mux static-mode supply current
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* static mode: reset at 1 us and hold off, select at 6 us and hold on
* The pin buffers have their own supply, so VDD carries only the bias and the core.
VSETIN SETIN 0 PWL(0 0 6000n 0 6001n {vdd} 6180n {vdd} 6181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0)
VHONIN HONIN 0 PWL(0 0 6180n 0 6181n {vdd} 12000n {vdd} 12001n 0)
VHOFFIN HOFFIN 0 PWL(0 0 1040n 0 1041n {vdd} 5980n {vdd} 5981n 0)
XBSET SETIN 0 0 VDDIO VDDIO SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDDIO VDDIO HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDDIO VDDIO HOFF sky130_fd_sc_hd__buf_2

* bus idle
VBUS SRC 0 2.5
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save i(VHV) i(VDD) v(xcore.g) v(xcore.cs)
echo "iq: transient to 11 us"
tran 5n 11u
let ihv = -i(VHV)
let ivdd = -i(VDD)
let vgs = v(xcore.g) - v(xcore.cs)

* average over settled windows, off then on
let i_off = 1e30
let i_on = 1e30
let ivdd_off = 1e30
let ivdd_on = 1e30
let vgs_off = 1e30
let vgs_on = 1e30
meas tran i_off avg ihv from=3u to=5.9u
meas tran i_on avg ihv from=8u to=11u
meas tran ivdd_off avg ivdd from=3u to=5.9u
meas tran ivdd_on avg ivdd from=8u to=11u
meas tran vgs_off find vgs at=5.9u
meas tran vgs_on find vgs at=11u

* report only if every measure ran and the switch changed state
if i_off > 1e29 | i_on > 1e29 | ivdd_off > 1e29 | ivdd_on > 1e29 | vgs_off > 1e29 | vgs_on > 1e29
  echo "iq: a measure did not run"
  quit 1
end
if vgs_off > 1 | vgs_on < 2
  echo "iq: switch state wrong, vgs off $&vgs_off on $&vgs_on"
  quit 1
end
let off_ua = abs(i_off) * 1e6
let on_ua = abs(i_on) * 1e6
let worst = max(off_ua, on_ua)
echo "ihv_off_ua = $&off_ua"
echo "ihv_on_ua = $&on_ua"
echo "ihv_static_ua = $&worst"
let vdd_off_ua = abs(ivdd_off) * 1e6
let vdd_on_ua = abs(ivdd_on) * 1e6
let vdd_worst = max(vdd_off_ua, vdd_on_ua)
echo "ivdd_off_ua = $&vdd_off_ua"
echo "ivdd_on_ua = $&vdd_on_ua"
echo "ivdd_static_ua = $&vdd_worst"
.endc
.end
