* bhira-mux floating gate driver

.subckt bhira_driver SET RST HON HOFF NBIAS D G GB CS VHV VDD VSS
* cascode gate level
* Four pfet diodes give VTOP and VMID, two and four diode drops under VHV. Each push
* runs through three stacked cascodes, so none carries more than about 3 V. Above 5 V
* the 5 V devices send a fifth of their current into the body, and push and pull
* would no longer match.
XMVM MVA NBIAS MVR VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRVM MVR VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XCVM VMID VDD MVA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each diode in its own n-well, tied to its source
XPV1 MV1 MV1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV2 VTOP VTOP MV1 MV1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV3 MV3 MV3 VTOP VTOP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV4 VMID VMID MV3 MV3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVH VHV VMID sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCVT VHV VTOP sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* set push legs
* five unit copies give 8 uA at slow, enough to ramp the gate within the set pulse
XMSP1 SPA NBIAS SPR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSP1 SPR1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSP2 SPA NBIAS SPR2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSP2 SPR2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSP3 SPA NBIAS SPR3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSP3 SPR3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSP4 SPA NBIAS SPR4 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSP4 SPR4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSP5 SPA NBIAS SPR5 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSP5 SPR5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* hold-on push leg
XMHP HPA NBIAS HPR VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRHP HPR VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* set push cascodes and mirror into D
* The switched cascodes are long because at l=0.5 they leak 200 pA at 70 C with 4 V across,
* which in the reset pull path drains the held gate. Width keeps the leg drains near 0.5 V
* with SET at 1.62 V.
XCSP1 SPB SET SPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCHP1 SPB HON HPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSP2 SPC VMID SPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSP3 SPD VTOP SPC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=2 so the mirror ratio holds while D moves with the signal
XPSP0 SPD SPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSP1 SPE SPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The output cascode holds the mirror at the diode's own voltage and keeps the pfet under
* 2.5 V. At ff and 70 C a pfet at 3.5 V adds a quarter of its current by impact ionization.
XPSC D VTOP SPE VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set pull legs
XMSL1 SLA NBIAS SLR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSL1 SLR1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSL2 SLA NBIAS SLR2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSL2 SLR2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSL3 SLA NBIAS SLR3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSL3 SLR3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSL4 SLA NBIAS SLR4 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSL4 SLR4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMSL5 SLA NBIAS SLR5 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRSL5 SLR5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* set pull cascodes from CS
* The pull draws on CS, not on GB. At each SET edge the leg drains charge up from the cascode,
* and drawn from GB that charge took GB 0.7 V below CS, into the npn of its n+ in the p-well.
* MN3 turns the latch over from D instead.
XCSL1 SLB SET SLA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCSL2 CS VMID SLB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset push legs
* every push has a pull of the same leg count, so the island ends each pulse with no net charge
* Five unit copies, as for the set, bring G within 0.3 V of CS about 30 ns into the 40 ns pulse
* at slow. The push then has the rest of the pulse to raise GB well over MN3's pull, and MN4
* takes D to CS before MN3, on D, can empty GB, so a dynamic deselect stays latched off.
XMRP1 RPA NBIAS RPR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRP1 RPR1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRP2 RPA NBIAS RPR2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRP2 RPR2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRP3 RPA NBIAS RPR3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRP3 RPR3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRP4 RPA NBIAS RPR4 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRP4 RPR4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRP5 RPA NBIAS RPR5 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRP5 RPR5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* hold-off push leg
* R_S is four narrow bars, eight times the unit's, for a fifth of the unit current. Whatever the
* hold-off push and pull differ by must leave the island, so both are kept small.
XMFP FPA NBIAS FPR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRFP1 FPR1 FPR2 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRFP2 FPR2 FPR3 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRFP3 FPR3 FPR4 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRFP4 FPR4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=60

* reset push cascodes and mirror into GB
XCRP1 RPB RST RPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCRP2 RPC VMID RPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCRP3 RPD VTOP RPC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRP0 RPD RPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRP1 RPE RPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRC GB VTOP RPE VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold-off push cascodes and its own mirror into GB
* At 0.4 uA the reset mirror would run in weak inversion, where its offset is largest. This
* mirror is long enough to stay in strong inversion.
XCFP1 FPB HOFF FPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFP2 FPC VMID FPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFP3 FPD VTOP FPC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFP0 FPD FPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFP1 FPE FPD VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFC GB VTOP FPE VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset pull legs
XMRL1 RLA NBIAS RLR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRL1 RLR1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRL2 RLA NBIAS RLR2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRL2 RLR2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRL3 RLA NBIAS RLR3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRL3 RLR3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRL4 RLA NBIAS RLR4 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRL4 RLR4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
XMRL5 RLA NBIAS RLR5 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRRL5 RLR5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60

* hold-off pull leg
* Three bars against the push's four, so the pull exceeds the push by about a third at every
* seed and the difference always enters CS through the tie limiter. A surplus into the island
* would have no way out but the switch channels, half of it into the element.
XMFL FLA NBIAS FLR1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XRFL1 FLR1 FLR2 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRFL2 FLR2 FLR3 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRFL3 FLR3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=60

* reset pull cascodes from G
XCRL1 RLB RST RLA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCFL1 RLB HOFF FLA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRL2 G VMID RLB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak-hold diode D to G
* An nfet in the switch p-well, so D and G stay above its body and no junction of the diode
* forward-biases. The pfet it replaces had its p+ on D in an n-well on G over the substrate, a
* vertical pnp that sent most of the set push to the substrate. The body effect puts G about
* 1.3 V under D, against 1 V for the pfet. Same size as the pfet it replaces.
XDG D D G CS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch in the switch p-well
* MN1 finishes the gate discharge after the 40 ns reset pulse and then feeds the rest of the
* reset pull from CS. At l=1 it keeps G within 0.25 V of CS while it does.
XMN1 G GB CS CS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* MN2 is weaker than the reset push, so GB rises while G is still high.
XMN2 GB G CS CS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
* MN3 pulls GB to CS as soon as the set push lifts D, so MN1 lets go of G. At l=1 it empties GB
* within the first 20 ns of the set pulse at slow.
XMN3 GB D CS CS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* MN4 holds D, and with it MN3 and the core's restore device, at CS while the switch is off.
* At l=20 it passes under half of the slow set push, so D still rises at once.
XMN4 D GB CS CS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends bhira_driver
