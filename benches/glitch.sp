* bhira-mux switching glitch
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
* Reset at 1 us, then a dynamic select so the element starts at the bus level.
* Static edges at 4 and 10 us, dynamic at 16 and 20 us, deselect and reselect
* 5 us and 40 us apart, 100 us of static off, and a burst on the bus while off.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 10000n 0 10001n {vdd} 10180n {vdd} 10181n 0 20000n 0 20001n {vdd} 20180n {vdd} 20181n 0 65000n 0 65001n {vdd} 65180n {vdd} 65181n 0 170000n 0 170001n {vdd} 170180n {vdd} 170181n 0 185000n 0 185001n {vdd} 185180n {vdd} 185181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4000n 0 4001n {vdd} 4040n {vdd} 4041n 0 16000n 0 16001n {vdd} 16040n {vdd} 16041n 0 25000n 0 25001n {vdd} 25040n {vdd} 25041n 0 70000n 0 70001n {vdd} 70040n {vdd} 70041n 0 176000n 0 176001n {vdd} 176040n {vdd} 176041n 0)
VHONIN HONIN 0 PWL(0 0 1680n 0 1681n {vdd} 3980n {vdd} 3981n 0 10180n 0 10181n {vdd} 15980n {vdd} 15981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 4040n 0 4041n {vdd} 9980n {vdd} 9981n 0 70040n 0 70041n {vdd} 169980n {vdd} 169981n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus idle, with an 8-cycle 4 Vpp burst at 3.5 MHz from 178 us
VBUS SRC 0 PWL(0 2.5 178000n 2.5 178010.0n 4.5 178132.9n 4.5 178152.9n 0.5 178275.7n 0.5 178295.7n 4.5 178418.6n 4.5 178438.6n 0.5 178561.4n 0.5 178581.4n 4.5 178704.3n 4.5 178724.3n 0.5 178847.1n 0.5 178867.1n 4.5 178990.0n 4.5 179010.0n 0.5 179132.9n 0.5 179152.9n 4.5 179275.7n 4.5 179295.7n 0.5 179418.6n 0.5 179438.6n 4.5 179561.4n 4.5 179581.4n 0.5 179704.3n 0.5 179724.3n 4.5 179847.1n 4.5 179867.1n 0.5 179990.0n 0.5 180010.0n 4.5 180132.9n 4.5 180152.9n 0.5 180275.7n 0.5 180285.7n 2.5)
XBUS SRC BUS 0 bhira_bus

* element behind an ammeter for the charge per edge
VPROBE XDCR XEL 0
XEL XEL 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(XDCR) i(VPROBE)
echo "glitch: transient to 188 us"
tran 2n 188u

* measure each edge against the element just before it
let off_static_base = 1e30
let off_static_high = 1e30
let off_static_low = 1e30
let off_static_q = 1e30
meas tran off_static_base find v(XDCR) at=3995n
meas tran off_static_high max v(XDCR) from=4000n to=6500n
meas tran off_static_low min v(XDCR) from=4000n to=6500n
meas tran off_static_q integ i(VPROBE) from=3995n to=6500n

let on_static_base = 1e30
let on_static_high = 1e30
let on_static_low = 1e30
let on_static_q = 1e30
meas tran on_static_base find v(XDCR) at=9995n
meas tran on_static_high max v(XDCR) from=10000n to=12500n
meas tran on_static_low min v(XDCR) from=10000n to=12500n
meas tran on_static_q integ i(VPROBE) from=9995n to=12500n

let off_dynamic_base = 1e30
let off_dynamic_high = 1e30
let off_dynamic_low = 1e30
let off_dynamic_q = 1e30
meas tran off_dynamic_base find v(XDCR) at=15995n
meas tran off_dynamic_high max v(XDCR) from=16000n to=18500n
meas tran off_dynamic_low min v(XDCR) from=16000n to=18500n
meas tran off_dynamic_q integ i(VPROBE) from=15995n to=18500n

let on_dynamic_base = 1e30
let on_dynamic_high = 1e30
let on_dynamic_low = 1e30
let on_dynamic_q = 1e30
meas tran on_dynamic_base find v(XDCR) at=19995n
meas tran on_dynamic_high max v(XDCR) from=20000n to=22500n
meas tran on_dynamic_low min v(XDCR) from=20000n to=22500n
meas tran on_dynamic_q integ i(VPROBE) from=19995n to=22500n

let off_after_5us_base = 1e30
let off_after_5us_high = 1e30
let off_after_5us_low = 1e30
let off_after_5us_q = 1e30
meas tran off_after_5us_base find v(XDCR) at=24995n
meas tran off_after_5us_high max v(XDCR) from=25000n to=27500n
meas tran off_after_5us_low min v(XDCR) from=25000n to=27500n
meas tran off_after_5us_q integ i(VPROBE) from=24995n to=27500n

let on_after_40us_base = 1e30
let on_after_40us_high = 1e30
let on_after_40us_low = 1e30
let on_after_40us_q = 1e30
meas tran on_after_40us_base find v(XDCR) at=64995n
meas tran on_after_40us_high max v(XDCR) from=65000n to=67500n
meas tran on_after_40us_low min v(XDCR) from=65000n to=67500n
meas tran on_after_40us_q integ i(VPROBE) from=64995n to=67500n

let off_static_long_base = 1e30
let off_static_long_high = 1e30
let off_static_long_low = 1e30
let off_static_long_q = 1e30
meas tran off_static_long_base find v(XDCR) at=69995n
meas tran off_static_long_high max v(XDCR) from=70000n to=72500n
meas tran off_static_long_low min v(XDCR) from=70000n to=72500n
meas tran off_static_long_q integ i(VPROBE) from=69995n to=72500n

let on_after_100us_base = 1e30
let on_after_100us_high = 1e30
let on_after_100us_low = 1e30
let on_after_100us_q = 1e30
meas tran on_after_100us_base find v(XDCR) at=169995n
meas tran on_after_100us_high max v(XDCR) from=170000n to=172500n
meas tran on_after_100us_low min v(XDCR) from=170000n to=172500n
meas tran on_after_100us_q integ i(VPROBE) from=169995n to=172500n

let off_before_burst_base = 1e30
let off_before_burst_high = 1e30
let off_before_burst_low = 1e30
let off_before_burst_q = 1e30
meas tran off_before_burst_base find v(XDCR) at=175995n
meas tran off_before_burst_high max v(XDCR) from=176000n to=177900n
meas tran off_before_burst_low min v(XDCR) from=176000n to=177900n
meas tran off_before_burst_q integ i(VPROBE) from=175995n to=177900n

let on_after_burst_base = 1e30
let on_after_burst_high = 1e30
let on_after_burst_low = 1e30
let on_after_burst_q = 1e30
meas tran on_after_burst_base find v(XDCR) at=184995n
meas tran on_after_burst_high max v(XDCR) from=185000n to=187500n
meas tran on_after_burst_low min v(XDCR) from=185000n to=187500n
meas tran on_after_burst_q integ i(VPROBE) from=184995n to=187500n

* report the worst edge, only if every measure ran
let failed = 0
let on_worst = 0
let off_worst = 0

if off_static_base > 1e29 | off_static_high > 1e29 | off_static_low > 1e29 | off_static_q > 1e29
  echo "glitch: measure of off_static did not run"
  let failed = failed + 1
else
  let off_static_mv = 1e3 * max(abs(off_static_high - off_static_base), abs(off_static_low - off_static_base))
  let off_static_pc = abs(off_static_q) * 1e12
  let off_worst = max(off_worst, off_static_mv)
  echo "off_static_mv = $&off_static_mv"
  echo "off_static_pc = $&off_static_pc"
end
if on_static_base > 1e29 | on_static_high > 1e29 | on_static_low > 1e29 | on_static_q > 1e29
  echo "glitch: measure of on_static did not run"
  let failed = failed + 1
else
  let on_static_mv = 1e3 * max(abs(on_static_high - on_static_base), abs(on_static_low - on_static_base))
  let on_static_pc = abs(on_static_q) * 1e12
  let on_worst = max(on_worst, on_static_mv)
  echo "on_static_mv = $&on_static_mv"
  echo "on_static_pc = $&on_static_pc"
end
if off_dynamic_base > 1e29 | off_dynamic_high > 1e29 | off_dynamic_low > 1e29 | off_dynamic_q > 1e29
  echo "glitch: measure of off_dynamic did not run"
  let failed = failed + 1
else
  let off_dynamic_mv = 1e3 * max(abs(off_dynamic_high - off_dynamic_base), abs(off_dynamic_low - off_dynamic_base))
  let off_dynamic_pc = abs(off_dynamic_q) * 1e12
  let off_worst = max(off_worst, off_dynamic_mv)
  echo "off_dynamic_mv = $&off_dynamic_mv"
  echo "off_dynamic_pc = $&off_dynamic_pc"
end
if on_dynamic_base > 1e29 | on_dynamic_high > 1e29 | on_dynamic_low > 1e29 | on_dynamic_q > 1e29
  echo "glitch: measure of on_dynamic did not run"
  let failed = failed + 1
else
  let on_dynamic_mv = 1e3 * max(abs(on_dynamic_high - on_dynamic_base), abs(on_dynamic_low - on_dynamic_base))
  let on_dynamic_pc = abs(on_dynamic_q) * 1e12
  let on_worst = max(on_worst, on_dynamic_mv)
  echo "on_dynamic_mv = $&on_dynamic_mv"
  echo "on_dynamic_pc = $&on_dynamic_pc"
end
if off_after_5us_base > 1e29 | off_after_5us_high > 1e29 | off_after_5us_low > 1e29 | off_after_5us_q > 1e29
  echo "glitch: measure of off_after_5us did not run"
  let failed = failed + 1
else
  let off_after_5us_mv = 1e3 * max(abs(off_after_5us_high - off_after_5us_base), abs(off_after_5us_low - off_after_5us_base))
  let off_after_5us_pc = abs(off_after_5us_q) * 1e12
  let off_worst = max(off_worst, off_after_5us_mv)
  echo "off_after_5us_mv = $&off_after_5us_mv"
  echo "off_after_5us_pc = $&off_after_5us_pc"
end
if on_after_40us_base > 1e29 | on_after_40us_high > 1e29 | on_after_40us_low > 1e29 | on_after_40us_q > 1e29
  echo "glitch: measure of on_after_40us did not run"
  let failed = failed + 1
else
  let on_after_40us_mv = 1e3 * max(abs(on_after_40us_high - on_after_40us_base), abs(on_after_40us_low - on_after_40us_base))
  let on_after_40us_pc = abs(on_after_40us_q) * 1e12
  let on_worst = max(on_worst, on_after_40us_mv)
  echo "on_after_40us_mv = $&on_after_40us_mv"
  echo "on_after_40us_pc = $&on_after_40us_pc"
end
if off_static_long_base > 1e29 | off_static_long_high > 1e29 | off_static_long_low > 1e29 | off_static_long_q > 1e29
  echo "glitch: measure of off_static_long did not run"
  let failed = failed + 1
else
  let off_static_long_mv = 1e3 * max(abs(off_static_long_high - off_static_long_base), abs(off_static_long_low - off_static_long_base))
  let off_static_long_pc = abs(off_static_long_q) * 1e12
  let off_worst = max(off_worst, off_static_long_mv)
  echo "off_static_long_mv = $&off_static_long_mv"
  echo "off_static_long_pc = $&off_static_long_pc"
end
if on_after_100us_base > 1e29 | on_after_100us_high > 1e29 | on_after_100us_low > 1e29 | on_after_100us_q > 1e29
  echo "glitch: measure of on_after_100us did not run"
  let failed = failed + 1
else
  let on_after_100us_mv = 1e3 * max(abs(on_after_100us_high - on_after_100us_base), abs(on_after_100us_low - on_after_100us_base))
  let on_after_100us_pc = abs(on_after_100us_q) * 1e12
  let on_worst = max(on_worst, on_after_100us_mv)
  echo "on_after_100us_mv = $&on_after_100us_mv"
  echo "on_after_100us_pc = $&on_after_100us_pc"
end
if off_before_burst_base > 1e29 | off_before_burst_high > 1e29 | off_before_burst_low > 1e29 | off_before_burst_q > 1e29
  echo "glitch: measure of off_before_burst did not run"
  let failed = failed + 1
else
  let off_before_burst_mv = 1e3 * max(abs(off_before_burst_high - off_before_burst_base), abs(off_before_burst_low - off_before_burst_base))
  let off_before_burst_pc = abs(off_before_burst_q) * 1e12
  let off_worst = max(off_worst, off_before_burst_mv)
  echo "off_before_burst_mv = $&off_before_burst_mv"
  echo "off_before_burst_pc = $&off_before_burst_pc"
end
if on_after_burst_base > 1e29 | on_after_burst_high > 1e29 | on_after_burst_low > 1e29 | on_after_burst_q > 1e29
  echo "glitch: measure of on_after_burst did not run"
  let failed = failed + 1
else
  let on_after_burst_mv = 1e3 * max(abs(on_after_burst_high - on_after_burst_base), abs(on_after_burst_low - on_after_burst_base))
  let on_after_burst_pc = abs(on_after_burst_q) * 1e12
  let on_worst = max(on_worst, on_after_burst_mv)
  echo "on_after_burst_mv = $&on_after_burst_mv"
  echo "on_after_burst_pc = $&on_after_burst_pc"
end

if failed > 0
  echo "glitch: $&failed edges not measured"
  quit 1
end
let peak = max(on_worst, off_worst)
echo "on_mv = $&on_worst"
echo "off_mv = $&off_worst"
echo "peak_mv = $&peak"

* keep the element waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(XDCR)
.endc
.end
