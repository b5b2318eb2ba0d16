* bhira-mux 128-event scan line on the model
@PRELOAD@
.include @HEADER@
.temp @TEMP@
.include @CARD@
.include @ROOT@/cells/bhira_bias.spice
.include @ROOT@/benches/common/loads.spice
.include @SEQUENCER@
.include @BUFFERS@

* supplies
VHV VHV 0 @VHV@
VDD VDD 0 @VDD@
VDDIO VDDIO 0 @VDD@

* pins from kit buffers
VCLKIN CLKIN 0 PWL(@CLOCK_PWL@)
VRSTIN RSTIN 0 PWL(0 0 0.31u 0 0.311u @VDD@)
VSELIN SELIN 0 PWL(@SEL_PWL@)
VMODEIN MODEIN 0 PWL(@MODE_PWL@)
XBCLK CLKIN 0 0 VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDIO VDDIO RST_N sky130_fd_sc_hd__buf_2
XBSEL SELIN 0 0 VDDIO VDDIO SEL sky130_fd_sc_hd__buf_2
XBMODE MODEIN 0 0 VDDIO VDDIO MODE sky130_fd_sc_hd__buf_2

* transmit bursts on the bus and echoes from the element
* 2 cycles at 3.5 MHz with 20 ns edges; 4 Vpp on the bus, 40 uA peak from the element
.param fb=3.5e6 gain=4.55
.func burst(t0) {(time > t0 && time < t0 + 2/fb) ? max(-1, min(1, gain*sin(6.2831853*fb*(time - t0)))) : 0}
BSRC SRC 0 V = {2.5 + 2*(@TRANSMITS@)}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element
BECHO 0 XDCR I = {40u*(@ECHOES@)}

* sequencer co-simulated, model in place of the core
XSEQ CLK RST_N SEL MODE SET RST HON HOFF VDD 0 bhira_sequencer_cosim vdd=@VDD@
XBIAS NBIAS VHV VDD 0 bhira_bias
NCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 @MODEL@

.control
set num_threads=1
save v(XDCR) v(BUS)
echo "scanline: transient to @STOP@ s"
tran 20n @STOP@
rusage
wrdata @WAVES@ v(XDCR) v(BUS)
.endc
.end
