* bhira-mux power-up and bias start-up
.include cells/bhira_mux.spice
.include cells/bhira_core.spice
.include build/rtl/bhira_sequencer.spice
.include benches/common/loads.spice

* supply ramps
* First supply starts at 1 us, the second 1 us after the first is up. RST_N is released 20 us after both are up.
.param tr=1u vdd_first=1
.param t1=1u t2={2u + tr}
.param tdd={vdd_first ? t1 : t2} thv={vdd_first ? t2 : t1}
.param trel={t2 + tr + 20u}
VHV VHV 0 PWL(0 0 {thv} 0 {thv + tr} {vhv})
VDD VDD 0 PWL(0 0 {tdd} 0 {tdd + tr} {vdd})
VDDIO VDDIO 0 PWL(0 0 {tdd} 0 {tdd + tr} {vdd})

* clock burst around the release
VCLKIN CLKIN 0 PULSE(0 {vdd} {trel - 20n} 1n 1n 9n 20n 7)

* time-step guard at each clock edge
* Breakpoints every 0.25 ns over the 2 ns after each edge keep the transistor-level flip-flops
* from miscounting under the long steps of the ramps.
VGUARD0 GUARD GD1 PULSE(0 1 {trel - 20n} 0.25n 0.25n 0.25n 10n 14)
VGUARD1 GD1 0 PULSE(0 1 {trel - 19n} 0.25n 0.25n 0.25n 10n 14)
RGUARD GUARD 0 1k

* pins from kit buffers, deselected in dynamic mode
VRSTIN RSTIN 0 PWL(0 0 {trel} 0 {trel + 1n} {vdd})
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL 0 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE 0 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* bus at idle through the cable
VBUS SRC 0 2.5
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XDUT XDCR BUS CLK RST_N SEL MODE VHV VDD 0 bhira_mux

* latch starts on
.ic v(xdut.xcore.g)=4

* KLU factors the sequencer's many small devices faster than the default solver.
.options klu

.control
set num_threads=1
set settle_worst = 0
set vgs_worst = 0
foreach ramp 1e-6 100e-6
  foreach first 1 0
    alterparam tr = $ramp
    alterparam vdd_first = $first
    reset
    save v(xdut.xbias.rs) v(xdut.xcore.g) v(xdut.xcore.cs) v(xdut.rst) v(xdut.xcore.rk4)
    let t_up = 2e-6 + 2 * $ramp
    let t_end = t_up + 19.5e-6
    let t_off = t_up + 21.5e-6
    let t_stop = t_up + 22e-6
    * Steps of up to 200 ns cover the ramps. At 500 ns Newton could jump the keeper onto a
    * false branch of the kit's res_xhigh_po model, thousands of volts across a bar. The
    * keeper's middle node lies between BUS and XDCR, so above 11 V (VHV is at most 10 V) it is
    * on that branch, and the run stops. The reset pulse after the release is checked too,
    * because a miscount of the flip-flops would leave it out.
    tran 10n $&t_stop 0 200n uic
    let keeper_node = abs(v(xdut.xcore.rk4))
    let keeper_max = 1e30
    meas tran keeper_max max keeper_node from=0 to=$&t_stop
    if keeper_max > 11
      echo "startup: the keeper's middle node reached $&keeper_max V, a false branch of the res_xhigh_po model"
      quit 1
    end

    * reset pulse after the release, behind the two-stage synchroniser
    let t_release = t_up + 20e-6
    let t_rst = -1
    meas tran t_rst when v(xdut.rst)=0.9 fall=1
    let rst_ns = (t_rst - t_release) * 1e9
    if t_rst < 0 | rst_ns < 40 | rst_ns > 140
      echo "startup: no reset pulse of 2 cycles after the release (RST fell $&rst_ns ns after it)"
      quit 1
    end

    * settle after both supplies are up, and the gate after the release
    * Read the MB current as its drop across R_S, because the extracted bias keeps its net
    * names but renumbers its devices.
    let ibias = v(xdut.xbias.rs)
    let vgs = v(xdut.xcore.g) - v(xdut.xcore.cs)
    meas tran ifinal find ibias at=$&t_end
    meas tran imax max ibias from=$&t_up to=$&t_end
    let ilow = 0.95 * ifinal
    let ihigh = 1.05 * ifinal
    meas tran tlow when ibias=$&ilow cross=last to=$&t_end
    let tlast = tlow
    if imax > ihigh
      meas tran thigh when ibias=$&ihigh cross=last to=$&t_end
      if thigh > tlast
        let tlast = thigh
      end
    end
    let settle = (tlast - t_up) * 1e6
    if settle < 0
      let settle = 0
    end
    meas tran vgs_end find vgs at=$&t_off
    echo "ramp $ramp s, VDD first $first: settle $&settle us, R_S drop $&ifinal V, reset fell $&rst_ns ns after the release, Vgs after release $&vgs_end V"
    if settle > $settle_worst
      set settle_worst = $&settle
    end
    let vgs_size = abs(vgs_end)
    if vgs_size > $vgs_worst
      set vgs_worst = $&vgs_size
    end
  end
end
echo "settle_us = $settle_worst"
echo "vgs_after_release_v = $vgs_worst"
.endc
.end
