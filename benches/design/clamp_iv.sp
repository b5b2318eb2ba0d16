bhira-mux clamp and gate diode I-V

.include cells/bhira_clamp.spice
.include cells/bhira_switch.spice
.include cells/bhira_bias.spice

* clamp and diode under a forced current
XCLAMP CT 0 bhira_clamp
ICLAMP 0 CT 1u
* hold the cathode at the gate level
XDIODE CATHODE CATHODE ANODE CATHODE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
IDIODE 0 ANODE 1u
VCATHODE CATHODE 0 3.5

* bias reference and unit legs
XBIAS NBIAS VHV VDD 0 bhira_bias
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}
XUNIT UD NBIAS US 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRUNIT US 0 0 sky130_fd_pr__res_high_po w=0.69 l=60
VUNIT UD 0 1
XPUSH PD NBIAS PS 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
VPS PS PR 0
XRPUSH PR 0 0 sky130_fd_pr__res_high_po w=0.69 l=60
VPUSH PD 0 pwl(0 0 1u 0 1.001u 1 1.18u 1 1.181u 0)
XHOLD HD NBIAS HS 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
VHS HS HR 0
XRHOLD HR 0 0 sky130_fd_pr__res_high_po w=0.69 l=60
VHOLD HD 0 pwl(0 0 1.19u 0 1.191u 1)

* static island: 4 units for the set pulse, then 1 unit of hold
* Mirror the legs at their source side with ideal gains. The drain side would also pass the displacement current of each 1 ns drain step.
FPUSHS 0 DS VPS 4
FHOLDS 0 DS VHS 1
XCLAMPS DS 0 bhira_clamp
XDGS GS GS DS GS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWS 0 0 GS 0 VHV 0 bhira_switch

* dynamic island: set pulse alone
FPUSHD 0 DD VPS 4
XCLAMPD DD 0 bhira_clamp
XDGD GD GD DD GD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWD 0 0 GD 0 VHV 0 bhira_switch

.control
set num_threads=1
set failed = 0

* sweep the forced current
op
let unit = -i(vunit)
let unit_ua = unit*1e6
echo "unit_ua = $&unit_ua"
foreach current 100n 300n 1u 3u 10u 20u
  alter iclamp dc = $current
  alter idiode dc = $current
  op
  echo "clamp_{$current}_v = $&v(ct)"
  let drop = v(anode) - v(cathode)
  echo "diode_{$current}_v = $&drop"
end

* run the set pulse and 200 us of hold
save v(ds) v(gs) v(dd) v(gd) i(vps)
tran 5n 201.2u
let vgs_push_v = -1
let vgs_hold_v = -1
let vgs_dynamic_v = -1
let d_peak_v = -1
let push_ua = -1
let push_current = -1
meas tran vgs_push_v find v(gs) at=1.18u
meas tran vgs_hold_v find v(gs) at=201.18u
meas tran vgs_dynamic_v find v(gd) at=201.18u
meas tran d_peak_v max v(ds) from=1u to=201.18u
meas tran push_current find i(vps) at=1.1u
let push_ua = 4e6*push_current
if vgs_push_v < 0 | vgs_hold_v < 0 | vgs_dynamic_v < 0 | d_peak_v < 0 | push_ua < 0
  echo "clamp_iv: a measure failed"
  set failed = 1
end
echo "push_ua = $&push_ua"
echo "vgs_push_v = $&vgs_push_v"
echo "vgs_hold_v = $&vgs_hold_v"
echo "vgs_dynamic_v = $&vgs_dynamic_v"
echo "d_peak_v = $&d_peak_v"
let droop_pct = abs(vgs_push_v - vgs_dynamic_v)/vgs_push_v*100
echo "droop_pct = $&droop_pct"
if $failed = 1
  quit 1
end
.endc
.end
