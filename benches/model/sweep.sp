* bhira-mux model bench on-resistance sweep
@PRELOAD@
.include @HEADER@
.temp @TEMP@
@NETLIST@
.include @ROOT@/cells/bhira_bias.spice
.include @ROOT@/benches/common/loads.spice
.include @BUFFERS@

* supplies
VHV VHV 0 @VHV@
VDD VDD 0 @VDD@

* pins, bus steps, test current and element of the ron bench
.param vdd=@VDD@
.include @ROOT@/benches/common/ron_sweep.spice

XBIAS NBIAS VHV VDD 0 bhira_bias
@CORE@

.control
set num_threads=1
save v(XDCR) v(BUS) @PROBES@
echo "sweep: transient to 249 us"
tran 10n 249u
wrdata @WAVES@ v(XDCR) v(BUS) @PROBES@
.endc
.end
