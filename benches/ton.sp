* bhira-mux turn-on time
.include cells/bhira_core.spice
.include benches/common/seq_cosim.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
VDDIO VDDIO 0 {vdd}

* pins from kit buffers
* SEL rises mid-cycle at 2.01 us and falls at 8.01 us, static mode throughout
VCLKIN CLKIN 0 PULSE(0 {vdd} 0 1n 1n 9n 20n)
VRSTIN RSTIN 0 PWL(0 0 0.5u 0 0.501u {vdd})
VSELIN SELIN 0 PWL(0 0 2.01u 0 2.011u {vdd} 8.01u {vdd} 8.011u 0)
VMODEIN MODEIN 0 {vdd}
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL SELIN 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE MODEIN 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* bus at idle through the cable
VBUS SRC 0 2.5
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

* top level with the sequencer co-simulated
* The gate netlist runs in Icarus behind kit output buffers, because the transistor-level flip-flops need sub-nanosecond steps over the whole 9.5 us run.
XSEQ CLK RST_N SEL MODE SET RST HON HOFF VDD 0 bhira_sequencer_cosim vdd={vdd}
XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(SEL) v(xcore.g) v(xcore.cs)
tran 5n 9.5u
let vgs = v(xcore.g) - v(xcore.cs)
let tsel = -1
let tdesel = -1
meas tran tsel when v(SEL)=0.9 rise=1
meas tran tdesel when v(SEL)=0.9 fall=1
if tsel < 0 | tdesel < 0
  echo "ton bench: select or deselect edge not found"
  quit 1
end

* select edge to 90 % of the gate-source voltage held 5 us later
let theld = tsel + 5u
let vheld = 1e30
meas tran vheld find vgs at=$&theld
let v90 = 0.9 * vheld
let t90 = -1
meas tran t90 when vgs=$&v90 rise=1 from=$&tsel

* deselect edge to 10 % of it
let v10 = 0.1 * vheld
let t10 = -1
meas tran t10 when vgs=$&v10 fall=1 from=$&tdesel
if vheld > 1e29 | t90 < 0 | t10 < 0
  echo "ton bench: the gate did not cross 90 % after the select or 10 % after the deselect"
  quit 1
end
let ton = (t90 - tsel) * 1e9
let toff = (t10 - tdesel) * 1e9
echo "vgs_held_v = $&vheld"
echo "ton_ns = $&ton"
echo "toff_ns = $&toff"
.endc
.end
