* bhira-mux latch flip cases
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
* Reset at 1 us and select at 2 us. A deselect at 4 us is followed by a select after
* one idle cycle, which stays on in static mode for 300 us. Deselect at 304.5 us and
* reselect 10 us later.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0 4060n 0 4061n {vdd} 4240n {vdd} 4241n 0 314500n 0 314501n {vdd} 314680n {vdd} 314681n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4000n 0 4001n {vdd} 4040n {vdd} 4041n 0 304500n 0 304501n {vdd} 304540n {vdd} 304541n 0)
VHONIN HONIN 0 PWL(0 0 4240n 0 4241n {vdd} 304480n {vdd} 304481n 0)
VHOFFIN HOFFIN 0 PWL(0 0 304540n 0 304541n {vdd} 314480n {vdd} 314481n 0)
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
save v(xcore.g) v(xcore.cs)
echo "latch: transient to 317 us"
tran 5n 317u
let vgs = v(xcore.g) - v(xcore.cs)

* sample the gate after each step
let on_first = 1e30
let off_quick = 1e30
let on_quick = 1e30
let on_long = 1e30
let off_long = 1e30
let on_again = 1e30
meas tran on_first find vgs at=3.9u
meas tran off_quick find vgs at=4.05u
meas tran on_quick find vgs at=4.5u
meas tran on_long find vgs at=304.4u
meas tran off_long find vgs at=306u
meas tran on_again find vgs at=316u

* count wrong states, only if every measure ran
if on_first > 1e29 | off_quick > 1e29 | on_quick > 1e29 | on_long > 1e29 | off_long > 1e29 | on_again > 1e29
  echo "latch: a measure did not run"
  quit 1
end
let errors = 0
if on_first < 3.5
  let errors = errors + 1
end
if on_quick < 3.5
  let errors = errors + 1
end
if on_long < 3.5
  let errors = errors + 1
end
if abs(off_long) > 0.5
  let errors = errors + 1
end
if on_again < 3.5
  let errors = errors + 1
end
echo "vgs_first_on_v = $&on_first"
echo "vgs_after_reset_v = $&off_quick"
echo "vgs_reselect_one_cycle_v = $&on_quick"
echo "vgs_after_300us_v = $&on_long"
echo "vgs_deselect_v = $&off_long"
echo "vgs_reselect_10us_v = $&on_again"
echo "flip_errors = $&errors"
.endc
.end
