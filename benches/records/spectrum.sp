* bhira-mux off-isolation spectrum on the model
@PRELOAD@
.include @HEADER@
.temp @TEMP@
.include @CARD@
.include @ROOT@/cells/bhira_bias.spice
.include @ROOT@/benches/common/loads.spice
.include @BUFFERS@

* supplies
VHV VHV 0 @VHV@
VDD VDD 0 @VDD@

* 8-cycle 4 Vpp bursts around 2.5 V, one for each frequency, through the bus source and cable
VSRC SRC 0 PWL(@PWL@)
XBUSS SRC BUSS 0 bhira_bus
XBUSD SRC BUSD 0 bhira_bus
XELS XDCRS 0 bhira_element
XELD XDCRD 0 bhira_element

* static off: HOFF held
XSSET 0 0 0 VDD VDD SETS sky130_fd_sc_hd__buf_2
XSRST 0 0 0 VDD VDD RSTS sky130_fd_sc_hd__buf_2
XSHON 0 0 0 VDD VDD HONS sky130_fd_sc_hd__buf_2
XSHOFF VDD 0 0 VDD VDD HOFFS sky130_fd_sc_hd__buf_2
NCORES XDCRS BUSS SETS RSTS HONS HOFFS NBIAS VHV VDD 0 @MODEL@

* dynamic off: no pin asserted
XDSET 0 0 0 VDD VDD SETD sky130_fd_sc_hd__buf_2
XDRST 0 0 0 VDD VDD RSTD sky130_fd_sc_hd__buf_2
XDHON 0 0 0 VDD VDD HOND sky130_fd_sc_hd__buf_2
XDHOFF 0 0 0 VDD VDD HOFFD sky130_fd_sc_hd__buf_2
NCORED XDCRD BUSD SETD RSTD HOND HOFFD NBIAS VHV VDD 0 @MODEL@

XBIAS NBIAS VHV VDD 0 bhira_bias

.control
set num_threads=1
echo "spectrum: operating point"
op
let vgs_static = v(ncores#g) - v(ncores#cs)
let vgs_dynamic = v(ncored#g) - v(ncored#cs)
echo "spectrum_vgs $&vgs_static $&vgs_dynamic"
save v(XDCRS) v(BUSS) v(XDCRD) v(BUSD)
echo "spectrum: transient to @STOP@ s"
tran 20n @STOP@
wrdata @WAVES@ v(XDCRS) v(BUSS) v(XDCRD) v(BUSD)
.endc
.end
