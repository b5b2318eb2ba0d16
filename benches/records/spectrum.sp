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

* bus driven through its source and cable
VSRC SRC 0 DC 2.5 AC 1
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
echo "spectrum: 0.5 to 20 MHz"
ac lin 391 0.5meg 20meg
let iso_static = db(v(BUSS)) - db(v(XDCRS))
let iso_dynamic = db(v(BUSD)) - db(v(XDCRD))
wrdata @SPECTRUM@ iso_static iso_dynamic
.endc
.end
