* bhira-mux off-isolation over frequency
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
* Reset at 1 us and a static select at 1.5 us, so the element starts at the bus level.
* Static deselect at 4.1 us with HOFF held until a cycle before the dynamic select at 41 us,
* then a dynamic deselect at 44 us with no hold current.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 41000n 0 41001n {vdd} 41180n {vdd} 41181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4100n 0 4101n {vdd} 4140n {vdd} 4141n 0
+ 44000n 0 44001n {vdd} 44040n {vdd} 44041n 0)
VHONIN HONIN 0 PWL(0 0 1700n 0 1701n {vdd} 4060n {vdd} 4061n 0)
VHOFFIN HOFFIN 0 PWL(0 0 4160n 0 4161n {vdd} 40960n {vdd} 40961n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* 8-cycle 4 Vpp sine bursts around 2.5 V at 0.5, 1, 3.5 and 10 MHz
* Static off from 6 us, dynamic off from 46 us.
.func burst(t0, f) {(time > t0 && time < t0 + 8/f) ? sin(6.2831853*f*(time - t0)) : 0}
.func band(t0) {burst(t0, 0.5e6) + burst(t0 + 18u, 1e6) + burst(t0 + 28u, 3.5e6) + burst(t0 + 32u, 10e6)}
BSRC SRC 0 V = {2.5 + 2*(band(6u) + band(46u))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.options klu

.control
set num_threads=1
save v(XDCR) v(BUS)

* The bus source sets no breakpoints, so the step is held to a twentieth of the 10 MHz period.
echo "isolation_band: transient to 80 us"
tran 2n 80u 0 5n
rusage

* compare peak-to-peak at the element and on the bus over each burst and 0.5 us after it
compose offsets values 0 18u 28u 32u
compose frequencies values 0.5e6 1e6 3.5e6 10e6
compose labels values 500 1000 3500 10000
let iso_min = 1e30
let failed = 0
foreach begin 6 46
  set mode = static
  if $begin = 46
    set mode = dynamic
  end
  let k = 0
  while k < 4
    let start = $begin*1e-6 + offsets[k]
    let stop = start + 8/frequencies[k] + 0.5e-6
    let khz = labels[k]
    set label = "$&khz"
    let bus_pp = -1
    let element_pp = -1
    meas tran bus_pp pp v(BUS) from=$&start to=$&stop
    meas tran element_pp pp v(XDCR) from=$&start to=$&stop
    if bus_pp <= 0 | element_pp <= 0
      echo "isolation_band: $mode measure at $label kHz failed"
      let failed = failed + 1
    else
      let db = 20*log10(bus_pp/element_pp)
      echo "isolation_band: $mode $label kHz, bus $&bus_pp Vpp, element $&element_pp Vpp"
      echo "{$mode}_{$label}khz_db = $&db"
      let iso_min = min(iso_min, db)
    end
    let k = k + 1
  end
end
if failed > 0
  quit 1
end
echo "iso_min_db = $&iso_min"
.endc
.end
