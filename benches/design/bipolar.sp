* bhira-mux turn-on and glitch with the parasitic bipolars
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include benches/common/loads.spice

* schematic core with the parasitic bipolars that Magic does not extract
* Each island n+ node gets one npn_05v5 (1 um2 emitter) per started square micrometre of its
* drain and source diffusion: XDCR and BUS carry the pass pair's 3.6 um2 drains (and MR's on BUS),
* D, G and GB well under 1 um2 each. The p+ drains of the VHV push cascodes on D and GB sit in
* n-wells on VHV and get the 0.46 um2 pnp_05v5 per started 0.46 um2.
.subckt bipolar_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
XSW XDCR BUS G CS VHV VSS bhira_switch
XDRV SET RST HON HOFF NBIAS D G GB CS VHV VDD VSS bhira_driver
XCLD D CS bhira_clamp
XCLGB GB CS bhira_clamp

* common source tie, restore and limiter as in the core
XRCS1 BUS RCS1 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS2 RCS1 RCS2 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS3 RCS2 RCS3 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS4 RCS3 RCS4 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS5 RCS4 RCS5 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS6 RCS5 RCS6 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS7 RCS6 RCS7 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS8 RCS7 RCS8 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS9 RCS8 RCS9 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS10 RCS9 RCS10 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS11 RCS10 RCS11 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS12 RCS11 RCS12 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS13 RCS12 RCS13 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS14 RCS13 RCS14 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS15 RCS14 RCS15 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS16 RCS15 RCS16 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS17 RCS16 RCS17 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRCS18 RCS17 RT VSS sky130_fd_pr__res_high_po_0p35 l=60
XMR BUS D CS CS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT RT XDCR CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* island n+ nodes: emitter on the node, base on the p-well, collector on the deep n-well
XQX1 VHV CS XDCR VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQX2 VHV CS XDCR VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQX3 VHV CS XDCR VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQX4 VHV CS XDCR VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQB1 VHV CS BUS VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQB2 VHV CS BUS VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQB3 VHV CS BUS VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQB4 VHV CS BUS VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQB5 VHV CS BUS VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQD VHV CS D VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQG VHV CS G VSS sky130_fd_pr__npn_05v5_W1p00L1p00
XQGB VHV CS GB VSS sky130_fd_pr__npn_05v5_W1p00L1p00

* p+ cascode drains in n-wells on VHV: emitter on the drain, base on VHV, collector on the substrate
XPD1 VSS VHV D sky130_fd_pr__pnp_05v5_W0p68L0p68
XPD2 VSS VHV D sky130_fd_pr__pnp_05v5_W0p68L0p68
XPD3 VSS VHV D sky130_fd_pr__pnp_05v5_W0p68L0p68
XPGB1 VSS VHV GB sky130_fd_pr__pnp_05v5_W0p68L0p68
XPGB2 VSS VHV GB sky130_fd_pr__pnp_05v5_W0p68L0p68
XPGB3 VSS VHV GB sky130_fd_pr__pnp_05v5_W0p68L0p68
XPGB4 VSS VHV GB sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends bipolar_core

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers, as in the glitch bench
* The static select at 10 us, after static off, is the turn-on edge. The sequencer puts SET
* 50 ns after the select pin: half a cycle to its sampling edge and two cycles of synchronizer.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 10000n 0 10001n {vdd} 10180n {vdd} 10181n 0 20000n 0 20001n {vdd} 20180n {vdd} 20181n 0 65000n 0 65001n {vdd} 65180n {vdd} 65181n 0 170000n 0 170001n {vdd} 170180n {vdd} 170181n 0 185000n 0 185001n {vdd} 185180n {vdd} 185181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4000n 0 4001n {vdd} 4040n {vdd} 4041n 0 16000n 0 16001n {vdd} 16040n {vdd} 16041n 0 25000n 0 25001n {vdd} 25040n {vdd} 25041n 0 70000n 0 70001n {vdd} 70040n {vdd} 70041n 0 176000n 0 176001n {vdd} 176040n {vdd} 176041n 0)
VHONIN HONIN 0 PWL(0 0 1680n 0 1681n {vdd} 3980n {vdd} 3981n 0 10180n 0 10181n {vdd} 15980n {vdd} 15981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 4040n 0 4041n {vdd} 9980n {vdd} 9981n 0 70040n 0 70041n {vdd} 169980n {vdd} 169981n 0)
VBUS SRC 0 PWL(0 2.5 178000n 2.5 178010.0n 4.5 178132.9n 4.5 178152.9n 0.5 178275.7n 0.5 178295.7n 4.5 178418.6n 4.5 178438.6n 0.5 178561.4n 0.5 178581.4n 4.5 178704.3n 4.5 178724.3n 0.5 178847.1n 0.5 178867.1n 4.5 178990.0n 4.5 179010.0n 0.5 179132.9n 0.5 179152.9n 4.5 179275.7n 4.5 179295.7n 0.5 179418.6n 0.5 179438.6n 4.5 179561.4n 4.5 179581.4n 0.5 179704.3n 0.5 179724.3n 4.5 179847.1n 4.5 179867.1n 0.5 179990.0n 0.5 180010.0n 4.5 180132.9n 4.5 180152.9n 0.5 180275.7n 0.5 180285.7n 2.5)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bipolar_core

.control
set num_threads=1
save v(XDCR) v(xcore.g) v(xcore.cs)
echo "bipolar: transient to 188 us"
tran 2n 188u
rusage

* turn-on time, select pin to 90 % of the gate held 5 us later, as the turn-on bench measures it
let vgs = v(xcore.g) - v(xcore.cs)
let tsel = 9.951u
let theld = tsel + 5u
let vheld = 1e30
meas tran vheld find vgs at=$&theld
let v90 = 0.9 * vheld
let t90 = -1
meas tran t90 when vgs=$&v90 rise=1 from=$&tsel
if vheld > 1e29 | t90 <= 0
  echo "bipolar: turn-on not measured"
  quit 1
end
let ton = (t90 - tsel) * 1e9
echo "vgs_held_v = $&vheld"
echo "ton_ns = $&ton"

* glitch at each edge against the element just before it
compose edges values 4000n 10000n 16000n 20000n 25000n 65000n 70000n 170000n 176000n 185000n
compose ends values 6500n 12500n 18500n 22500n 27500n 67500n 72500n 172500n 177900n 187500n
compose turns_on values 0 1 0 1 0 1 0 1 0 1
let on_worst = 0
let off_worst = 0
let k = 0
while k < 10
  let t_edge = edges[k]
  let t_base = t_edge - 5n
  let t_end = ends[k]
  let base = 1e30
  let high = 1e30
  let low = 1e30
  meas tran base find v(XDCR) at=$&t_base
  meas tran high max v(XDCR) from=$&t_edge to=$&t_end
  meas tran low min v(XDCR) from=$&t_edge to=$&t_end
  if base > 1e29 | high > 1e29 | low > 1e29
    echo "bipolar: glitch at edge $&k not measured"
    quit 1
  end
  let edge_mv = 1e3 * max(abs(high - base), abs(low - base))
  echo "bipolar: edge $&k, $&edge_mv mV"
  if turns_on[k] = 1
    let on_worst = max(on_worst, edge_mv)
  else
    let off_worst = max(off_worst, edge_mv)
  end
  let k = k + 1
end
let peak = max(on_worst, off_worst)
echo "on_mv = $&on_worst"
echo "off_mv = $&off_worst"
echo "peak_mv = $&peak"
.endc
.end
