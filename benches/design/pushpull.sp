* bhira-mux pulse branch currents
.include cells/bhira_bias.spice
.include cells/bhira_driver.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* logic inputs through kit buffers, stepped in the control block
VSETIN SETIN 0 0
VRSTIN RSTIN 0 0
VHONIN HONIN 0 0
VHOFFIN HOFFIN 0 0
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* island held near its levels during the pulses, CS at the bus idle level
* G and GB sit at 2 V so that neither latch device conducts much.
VCS CS 0 2.5
VD D CS 5
VG G CS 2
VGB GB CS 2

XBIAS NBIAS VHV VDD 0 bhira_bias
XDRV SET RST HON HOFF NBIAS D G GB CS VHV VDD 0 bhira_driver

.control
set num_threads=1
echo "pushpull: operating points for each input"

* take the idle currents, which include the latch devices, as the baseline
op
let high = v(VDD)
set high = "$&high"
let base = i(VD)
set base_d = "$&base"
let base = i(VG)
set base_g = "$&base"
let base = i(VGB)
set base_gb = "$&base"

* step each logic input alone
alter vsetin dc = $high
op
let push = 1e6 * (i(VD) - $base_d)
let pull = -1e6 * (i(VGB) - $base_gb)
let ratio = pull / push
echo "set_push_ua = $&push"
echo "set_pull_ua = $&pull"
echo "set_pull_to_push = $&ratio"

alter vsetin dc = 0
alter vrstin dc = $high
op
let push = 1e6 * (i(VGB) - $base_gb)
let pull = -1e6 * (i(VG) - $base_g)
let ratio = pull / push
echo "reset_push_ua = $&push"
echo "reset_pull_ua = $&pull"
echo "reset_pull_to_push = $&ratio"

alter vrstin dc = 0
alter vhonin dc = $high
op
let push = 1e6 * (i(VD) - $base_d)
echo "hold_on_push_ua = $&push"

alter vhonin dc = 0
alter vhoffin dc = $high
op
let push = 1e6 * (i(VGB) - $base_gb)
let pull = -1e6 * (i(VG) - $base_g)
let ratio = pull / push
echo "hold_off_push_ua = $&push"
echo "hold_off_pull_ua = $&pull"
echo "hold_off_pull_to_push = $&ratio"
.endc
.end
