* bhira-mux short scan, transistor-level sequencer
.include cells/bhira_mux.spice
.include cells/bhira_core.spice
.include build/rtl/bhira_sequencer.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* pins from kit buffers
* static mode to 2.5 us, then dynamic; SEL moves mid-cycle
VCLKIN CLKIN 0 PULSE(0 {vdd} 0 1n 1n 9n 20n)
VRSTIN RSTIN 0 PWL(0 0 0.3u 0 0.301u {vdd})
VSELIN SELIN 0 PWL(0 0 1.31u 0 1.311u {vdd} 2.41u {vdd} 2.411u 0 5.81u 0 5.811u {vdd} 6.91u {vdd} 6.911u 0)
VMODEIN MODEIN 0 PWL(0 {vdd} 2.51u {vdd} 2.511u 0)
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL SELIN 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE MODEIN 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* transmit bursts on the bus
* 2 cycles of 4 Vpp at 3.5 MHz, limited to 20 ns edges; blocked, passed, blocked, passed
.param fb=3.5e6 gain=4.55
.func burst(t0) {(time > t0 && time < t0 + 2/fb) ? max(-1, min(1, gain*sin(6.2831853*fb*(time - t0)))) : 0}
BSRC SRC 0 V = {2.5 + 2*(burst(0.6u) + burst(1.6u) + burst(5.0u) + burst(6.1u))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XDUT XDCR BUS CLK RST_N SEL MODE VHV VDD 0 bhira_mux

.control
set num_threads=1
save v(XDCR) v(BUS)
tran 2n 7.2u
* window starts and whether the burst must pass
compose starts values 0.6u 1.6u 5.0u 6.1u
compose passes values 0 1 0 1
let errors = 0
let k = 0
while k < length(starts)
  let t1 = starts[k] + 0.05u
  let t2 = starts[k] + 2/3.5e6
  meas tran xpp pp v(XDCR) from=$&t1 to=$&t2
  meas tran bpp pp v(BUS) from=$&t1 to=$&t2
  let ratio = xpp / bpp
  if passes[k] = 1
    if ratio < 0.7079
      let errors = errors + 1
      echo "scan: passed burst $&k arrived at ratio $&ratio"
    end
  else
    if ratio > 0.01
      let errors = errors + 1
      echo "scan: blocked burst $&k leaked at ratio $&ratio"
    end
  end
  echo "ratio_$&k = $&ratio"
  unlet xpp bpp
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
