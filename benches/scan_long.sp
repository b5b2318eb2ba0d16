* bhira-mux long scan, sequencer co-simulated
.include cells/bhira_core.spice
.include benches/common/seq_cosim.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* pins from kit buffers
* four blocks of 6 us, static and dynamic in turn: blocked transmit, blocked echo, select, transmit, echo, deselect
VCLKIN CLKIN 0 PULSE(0 {vdd} 0 1n 1n 9n 20n)
VRSTIN RSTIN 0 PWL(0 0 0.31u 0 0.311u {vdd})
VSELIN SELIN 0 PWL(0 0 2.80u 0 2.801u {vdd} 5.20u {vdd} 5.201u 0 8.80u 0 8.801u {vdd} 11.20u {vdd} 11.201u 0 14.80u 0 14.801u {vdd} 17.20u {vdd} 17.201u 0 20.80u 0 20.801u {vdd} 23.20u {vdd} 23.201u 0)
VMODEIN MODEIN 0 PWL(0 {vdd} 6.50u {vdd} 6.501u 0 12.50u 0 12.501u {vdd} 18.50u {vdd} 18.501u 0)
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL SELIN 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE MODEIN 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* transmit bursts on the bus and echoes from the element
* 2 cycles at 3.5 MHz with 20 ns edges; 4 Vpp on the bus, 40 uA peak from the element
.param fb=3.5e6 gain=4.55
.func burst(t0) {(time > t0 && time < t0 + 2/fb) ? max(-1, min(1, gain*sin(6.2831853*fb*(time - t0)))) : 0}
BSRC SRC 0 V = {2.5 + 2*(burst(1.0u) + burst(3.3u) + burst(7.0u) + burst(9.3u) + burst(13.0u) + burst(15.3u) + burst(19.0u) + burst(21.3u))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element
BECHO 0 XDCR I = {40u*(burst(2.0u) + burst(4.3u) + burst(8.0u) + burst(10.3u) + burst(14.0u) + burst(16.3u) + burst(20.0u) + burst(22.3u))}

* top level with the sequencer co-simulated
XSEQ CLK RST_N SEL MODE SET RST HON HOFF VDD 0 bhira_sequencer_cosim vdd={vdd}
XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(XDCR) v(BUS)
tran 5n 25.0u
rusage

* an echo passes when BUS/XDCR reaches what a 400 ohm switch gives into the 50 ohm bus with its cable
let zbus = 50 / sqrt(1 + (6.2831853*3.5e6*50*100e-12)^2)
let echo_floor = zbus / sqrt((zbus + 400)^2)
compose starts values 1.0u 2.0u 3.3u 4.3u 7.0u 8.0u 9.3u 10.3u 13.0u 14.0u 15.3u 16.3u 19.0u 20.0u 21.3u 22.3u
compose echoes values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose passes values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
let errors = 0
let k = 0
while k < length(starts)
  let t1 = starts[k] + 0.05u
  let t2 = starts[k] + 2/3.5e6
  meas tran xpp pp v(XDCR) from=$&t1 to=$&t2
  meas tran bpp pp v(BUS) from=$&t1 to=$&t2
  if echoes[k] = 1
    let ratio = bpp / xpp
    let floor = echo_floor
  else
    let ratio = xpp / bpp
    let floor = 0.7079
  end
  if passes[k] = 1
    if ratio < floor
      let errors = errors + 1
      echo "scan_long: event $&k passed at ratio $&ratio, below $&floor"
    end
  else
    if ratio > 0.01
      let errors = errors + 1
      echo "scan_long: event $&k leaked at ratio $&ratio"
    end
  end
  echo "ratio_$&k = $&ratio"
  unlet xpp bpp
  let k = k + 1
end
echo "events = $&k"
echo "errors = $&errors"
.endc
.end
