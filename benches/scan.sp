* bhira-mux short scan, transistor-level sequencer
.include cells/bhira_mux.spice
.include cells/bhira_core.spice
.include build/rtl/bhira_sequencer.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* clock bursts around reset, mode changes, select and deselect
* The sequencer holds its state while the clock stops, so the bursts on the bus run unclocked.
* Each burst ends one cycle after the last edge that its event needs.
VCLK0 CLKIN CK1 PULSE(0 {vdd} 300n 1n 1n 9n 20n 7)
VCLK1 CK1 CK2 PULSE(0 {vdd} 1200n 1n 1n 9n 20n 5)
VCLK2 CK2 CK3 PULSE(0 {vdd} 2040n 1n 1n 9n 20n 14)
VCLK3 CK3 CK4 PULSE(0 {vdd} 3040n 1n 1n 9n 20n 10)
VCLK4 CK4 CK5 PULSE(0 {vdd} 3340n 1n 1n 9n 20n 14)
VCLK5 CK5 0 PULSE(0 {vdd} 4340n 1n 1n 9n 20n 7)

* time-step guard at each clock edge
* The transistor-level flip-flops miscount when a step passes over their internal transitions, at
* fast even with 2 ns steps. Breakpoints every 0.25 ns over the 2 ns after each clock edge cover
* them, at a fraction of the cost of covering the whole burst.
VGUARD0 GUARD GD1 PULSE(0 1 300n 0.25n 0.25n 0.25n 10n 14)
VGUARD1 GD1 GD2 PULSE(0 1 301n 0.25n 0.25n 0.25n 10n 14)
VGUARD2 GD2 GD3 PULSE(0 1 1200n 0.25n 0.25n 0.25n 10n 10)
VGUARD3 GD3 GD4 PULSE(0 1 1201n 0.25n 0.25n 0.25n 10n 10)
VGUARD4 GD4 GD5 PULSE(0 1 2040n 0.25n 0.25n 0.25n 10n 28)
VGUARD5 GD5 GD6 PULSE(0 1 2041n 0.25n 0.25n 0.25n 10n 28)
VGUARD6 GD6 GD7 PULSE(0 1 3040n 0.25n 0.25n 0.25n 10n 20)
VGUARD7 GD7 GD8 PULSE(0 1 3041n 0.25n 0.25n 0.25n 10n 20)
VGUARD8 GD8 GD9 PULSE(0 1 3340n 0.25n 0.25n 0.25n 10n 28)
VGUARD9 GD9 GD10 PULSE(0 1 3341n 0.25n 0.25n 0.25n 10n 28)
VGUARD10 GD10 GD11 PULSE(0 1 4340n 0.25n 0.25n 0.25n 10n 14)
VGUARD11 GD11 0 PULSE(0 1 4341n 0.25n 0.25n 0.25n 10n 14)
RGUARD GUARD 0 1k

* pins from kit buffers
* static off, dynamic off, dynamic select, deselect, static select, deselect
VRSTIN RSTIN 0 PWL(0 0 0.31u 0 0.311u {vdd})
VSELIN SELIN 0 PWL(0 0 2.05u 0 2.051u {vdd} 3.05u {vdd} 3.051u 0 3.35u 0 3.351u {vdd} 4.35u {vdd} 4.351u 0)
VMODEIN MODEIN 0 PWL(0 {vdd} 1.25u {vdd} 1.251u 0 3.17u 0 3.171u {vdd})
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL SELIN 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE MODEIN 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* transmit bursts on the bus
* 2 cycles of 4 Vpp at 3.5 MHz with 20 ns edges: blocked static, blocked dynamic, passed dynamic, passed static
.param fb=3.5e6 gain=4.55
.func burst(t0) {(time > t0 && time < t0 + 2/fb) ? max(-1, min(1, gain*sin(6.2831853*fb*(time - t0)))) : 0}
BSRC SRC 0 V = {2.5 + 2*(burst(0.6u) + burst(1.4u) + burst(2.4u) + burst(3.7u))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XDUT XDCR BUS CLK RST_N SEL MODE VHV VDD 0 bhira_mux

* KLU factors the sequencer's many small devices faster than the default solver.
.options klu

.control
set num_threads=1
save v(XDCR) v(BUS) v(xdut.set) v(xdut.rst)

* The guarded edges set the step in the clock bursts. The pulse checks below report a miscount.
tran 10n 4.5u
rusage

* bursts, and whether each must pass
compose starts values 0.6u 1.4u 2.4u 3.7u
compose passes values 0 0 1 1
let errors = 0
let k = 0
while k < length(starts)
  let t1 = starts[k] + 0.05u
  let t2 = starts[k] + 2/3.5e6
  let xpp = -1
  let bpp = -1
  meas tran xpp pp v(XDCR) from=$&t1 to=$&t2
  meas tran bpp pp v(BUS) from=$&t1 to=$&t2
  if xpp < 0 | bpp <= 0
    echo "scan: burst $&k not measured"
    quit 1
  end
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
  let k = k + 1
end

* set and reset pulses of both selects and both deselects
* RST is already high at the start, held by RST_N, so its n-th deselect pulse ends at fall n+1.
* A missing pulse counts as an error, because a failed measure keeps no value.
let set_worst = 0
compose names values 1 1 2 2
compose rises values 1 2 1 2
compose falls values 1 2 2 3
compose lengths values 180 180 40 40
let k = 0
while k < 4
  set signal = set
  if names[k] = 2
    set signal = rst
  end
  let t_on = -1
  let t_off = -1
  let rise = rises[k]
  let fall = falls[k]
  meas tran t_on when v(xdut.$signal)=0.9 rise=$&rise
  meas tran t_off when v(xdut.$signal)=0.9 fall=$&fall
  if t_on < 0 | t_off < t_on
    let errors = errors + 1
    echo "scan: $signal pulse $&rise missing"
  else
    let length_ns = (t_off - t_on) * 1e9
    let expected = lengths[k]
    echo "scan: $signal pulse $&rise lasted $&length_ns ns"
    if abs(length_ns - expected) > 5
      let errors = errors + 1
      echo "scan: $signal pulse $&rise should last $&expected ns"
    end
    if names[k] = 1
      let set_worst = max(set_worst, abs(length_ns - expected))
    end
  end
  let k = k + 1
end
echo "set_error_ns = $&set_worst"
echo "errors = $&errors"
.endc
.end
