* bhira-mux reselect glitch after blocked bursts
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers, dynamic mode throughout
* Reset at 1 us and a select at 1.5 us, so the element starts at the bus level. Each case
* deselects, blocks its bursts and reselects: 20 bursts at 1 MHz with a reselect at 190 us,
* 20 bursts at 0.5 MHz with a reselect at 561 us, and one 3.5 MHz burst that ends at
* 570.286 us with a reselect 200 ns later.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 190000n 0 190001n {vdd} 190180n {vdd} 190181n 0
+ 561000n 0 561001n {vdd} 561180n {vdd} 561181n 0 570486n 0 570487n {vdd} 570666n {vdd} 570667n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4000n 0 4001n {vdd} 4040n {vdd} 4041n 0
+ 195000n 0 195001n {vdd} 195040n {vdd} 195041n 0 566000n 0 566001n {vdd} 566040n {vdd} 566041n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON 0 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF 0 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* blocked 8-cycle 4 Vpp bursts on the bus
* A clipped sine gives 20 ns edges at each frequency: the gain is 1/(pi f 20 ns). The 1 MHz
* and 0.5 MHz trains start every 9 us and 18 us, which are whole periods, so each burst starts
* at zero phase.
.func train(t0, f, period, count) {(time > t0 && time < t0 + count*period && time - t0 - period*floor((time - t0)/period) < 8/f) ? max(-1, min(1, sin(6.2831853*f*(time - t0))/(3.1415927*f*20e-9))) : 0}
BSRC SRC 0 V = {2.5 + 2*(train(5u, 1e6, 9u, 20) + train(197u, 0.5e6, 18u, 20) + train(568u, 3.5e6, 2.2857143u, 1))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

* KLU factors the long run faster than the default solver.
.options klu

.control
set num_threads=1
save v(XDCR) v(BUS)

* The bus source sets no breakpoints, so the step is held at 20 ns to follow its edges.
echo "glitch_history: transient to 574 us"
tran 2n 574u 0 20n
rusage

* measure each reselect against the element just before it
compose selects values 190u 561u 570.486u
let failed = 0
let peak = 0
let k = 0
while k < 3
  let t_select = selects[k]
  let t_base = t_select - 5n
  let t_end = t_select + 2.5u
  let base = 1e30
  let bus_base = 1e30
  let high = 1e30
  let low = 1e30
  meas tran base find v(XDCR) at=$&t_base
  meas tran bus_base find v(BUS) at=$&t_base
  meas tran high max v(XDCR) from=$&t_select to=$&t_end
  meas tran low min v(XDCR) from=$&t_select to=$&t_end
  if base > 1e29 | bus_base > 1e29 | high > 1e29 | low > 1e29
    echo "glitch_history: measure of reselect $&k did not run"
    let failed = failed + 1
  else
    let glitch_mv = 1e3 * max(abs(high - base), abs(low - base))
    let drift_mv = 1e3 * abs(base - bus_base)
    let peak = max(peak, glitch_mv)
    if k = 0
      echo "burst_1mhz_mv = $&glitch_mv"
      echo "burst_1mhz_drift_mv = $&drift_mv"
    end
    if k = 1
      echo "burst_500khz_mv = $&glitch_mv"
      echo "burst_500khz_drift_mv = $&drift_mv"
    end
    if k = 2
      echo "after_burst_mv = $&glitch_mv"
      echo "after_burst_drift_mv = $&drift_mv"
    end
  end
  let k = k + 1
end

if failed > 0
  echo "glitch_history: $&failed reselects not measured"
  quit 1
end
echo "peak_mv = $&peak"
.endc
.end
