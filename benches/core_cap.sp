* bhira-mux core capacitance at BUS and XDCR
.include cells/bhira_bias.spice
.include cells/bhira_core.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers
* Reset at 1 us and static off until the select at 15 us, then static on.
VSETIN SETIN 0 PWL(0 0 15000n 0 15001n {vdd} 15180n {vdd} 15181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0)
VHONIN HONIN 0 PWL(0 0 15200n 0 15201n {vdd})
VHOFFIN HOFFIN 0 PWL(0 0 1060n 0 1061n {vdd} 14980n {vdd} 14981n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* 100 mVpp triangles at 1 MHz around the idle level, 0.2 V/us on each ramp
* BUS alone moves from 5 us and XDCR alone from 10 us, both off; both move together
* from 20 us, on. The terminal that does not move is held at 2.5 V.
VBUS BUS 0 PWL(0 2.5 5.00u 2.5 5.25u 2.55 5.75u 2.45 6.25u 2.55 6.75u 2.45 7.25u 2.55 7.75u 2.45 8.00u 2.5
+ 20.00u 2.5 20.25u 2.55 20.75u 2.45 21.25u 2.55 21.75u 2.45 22.25u 2.55 22.75u 2.45 23.00u 2.5)
VXDCR XDCR 0 PWL(0 2.5 10.00u 2.5 10.25u 2.55 10.75u 2.45 11.25u 2.55 11.75u 2.45 12.25u 2.55 12.75u 2.45 13.00u 2.5
+ 20.00u 2.5 20.25u 2.55 20.75u 2.45 21.25u 2.55 21.75u 2.45 22.25u 2.55 22.75u 2.45 23.00u 2.5)

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save i(VBUS) i(VXDCR) v(xcore.g) v(xcore.cs)
echo "core_cap: transient to 23.5 us"
tran 2n 23.5u
let total = i(VBUS) + i(VXDCR)

* average current on rising and falling ramps
* Half their difference is the capacitive current, so any steady leakage drops out.
let slope = 0.2e6
let failed = 0
foreach origin 5 10 20
  set case = bus_off
  let probe = i(VBUS)
  if $origin = 10
    set case = xdcr_off
    let probe = i(VXDCR)
  end
  if $origin = 20
    set case = on
    let probe = total
  end
  let capacitance = 0
  foreach period 0 1
    let rise_from = ($origin + $period + 0.85)*1e-6
    let rise_to = ($origin + $period + 1.15)*1e-6
    let fall_from = ($origin + $period + 1.35)*1e-6
    let fall_to = ($origin + $period + 1.65)*1e-6
    let rising = 1e30
    let falling = 1e30
    meas tran rising avg probe from=$&rise_from to=$&rise_to
    meas tran falling avg probe from=$&fall_from to=$&fall_to
    if rising > 1e29 | falling > 1e29
      echo "core_cap: $case measure in period $period failed"
      let failed = 1
    end
    let capacitance = capacitance + 0.5 * 1e15 * abs(rising - falling) / (2 * slope)
  end
  echo "{$case}_ff = $&capacitance"
end

* check the latch state of each window
let vgs_off = 1e30
let vgs_on = 1e30
meas tran vgs_off find v(xcore.g) at=12e-6
meas tran cs_off find v(xcore.cs) at=12e-6
meas tran vgs_on find v(xcore.g) at=22e-6
meas tran cs_on find v(xcore.cs) at=22e-6
if vgs_off > 1e29 | vgs_on > 1e29
  echo "core_cap: gate measure failed"
  quit 1
end
let off_gate = vgs_off - cs_off
let on_gate = vgs_on - cs_on
echo "off_vgs_v = $&off_gate"
echo "on_vgs_v = $&on_gate"
if off_gate > 0.5 | on_gate < 2
  echo "core_cap: the switch was not in the intended state"
  quit 1
end
if failed > 0
  quit 1
end
.endc
.end
