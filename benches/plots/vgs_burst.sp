* bhira-mux gate-source voltage during a passing burst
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
* Reset at 1 us, static select at 2 us and deselect at 6 us, dynamic select at 8 us.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0 8000n 0 8001n {vdd} 8180n {vdd} 8181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 6000n 0 6001n {vdd} 6040n {vdd} 6041n 0)
VHONIN HONIN 0 PWL(0 0 2180n 0 2181n {vdd} 5980n {vdd} 5981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 6040n 0 6041n {vdd} 7980n {vdd} 7981n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* 8-cycle 4 Vpp bursts at 3.5 MHz, 200 ns after each select edge
VBUS SRC 0 PWL(0 2.5 2200n 2.5 2210.0n 4.5 2332.9n 4.5 2352.9n 0.5 2475.7n 0.5 2495.7n 4.5 2618.6n
+ 4.5 2638.6n 0.5 2761.4n 0.5 2781.4n 4.5 2904.3n 4.5 2924.3n 0.5 3047.1n 0.5 3067.1n 4.5 3190.0n 4.5
+ 3210.0n 0.5 3332.9n 0.5 3352.9n 4.5 3475.7n 4.5 3495.7n 0.5 3618.6n 0.5 3638.6n 4.5 3761.4n 4.5
+ 3781.4n 0.5 3904.3n 0.5 3924.3n 4.5 4047.1n 4.5 4067.1n 0.5 4190.0n 0.5 4210.0n 4.5 4332.9n 4.5
+ 4352.9n 0.5 4475.7n 0.5 4485.7n 2.5 8200n 2.5 8210.0n 4.5 8332.9n 4.5 8352.9n 0.5 8475.7n 0.5
+ 8495.7n 4.5 8618.6n 4.5 8638.6n 0.5 8761.4n 0.5 8781.4n 4.5 8904.3n 4.5 8924.3n 0.5 9047.1n 0.5
+ 9067.1n 4.5 9190.0n 4.5 9210.0n 0.5 9332.9n 0.5 9352.9n 4.5 9475.7n 4.5 9495.7n 0.5 9618.6n 0.5
+ 9638.6n 4.5 9761.4n 4.5 9781.4n 0.5 9904.3n 0.5 9924.3n 4.5 10047.1n 4.5 10067.1n 0.5 10190.0n 0.5
+ 10210.0n 4.5 10332.9n 4.5 10352.9n 0.5 10475.7n 0.5 10485.7n 2.5)
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(xcore.g) v(xcore.cs) v(BUS)
echo "vgs_burst: transient to 10.6 us"
tran 1n 10.6u
let vgs = v(xcore.g) - v(xcore.cs)

* peak in each burst
let static_peak = 1e30
let dynamic_peak = 1e30
meas tran static_peak max vgs from=2.2u to=4.6u
meas tran dynamic_peak max vgs from=8.2u to=10.6u
if static_peak > 1e29 | dynamic_peak > 1e29
  echo "vgs_burst: a measure did not run"
  quit 1
end
echo "static_peak_v = $&static_peak"
echo "dynamic_peak_v = $&dynamic_peak"

set wr_singlescale
set wr_vecnames
wrdata vgs_burst.dat vgs v(BUS)
.endc
.end
