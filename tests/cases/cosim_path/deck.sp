* sequencer co-simulation from a checkout whose path holds capitals
.include @INCLUDE@

* resistor in place of the kit buffer, so the deck needs no kit
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R1 A X 1k
.ends sky130_fd_sc_hd__buf_2

VDD VDD 0 1.8
VCLK CLK 0 PULSE(0 1.8 10n 1n 1n 9n 20n)
VRN RST_N 0 0
VSEL SEL 0 0
VMODE MODE 0 0
XSEQ CLK RST_N SEL MODE SET RST HON HOFF VDD 0 bhira_sequencer_cosim vdd=1.8

.control
set num_threads=1
tran 1n 200n
let rst_high = -1
meas tran rst_high max v(RST) from=100n to=200n
echo "rst_high = $&rst_high"
.endc
.end
