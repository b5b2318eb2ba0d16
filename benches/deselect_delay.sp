* bhira-mux element offset against the deselect delay after a burst
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* case timing
* Each case selects in static mode, passes an 8-cycle 4 Vpp burst 3 us later and
* deselects a set delay after the burst's end. The offset left behind follows the
* phase of the element's ringing at the deselect, so every delay runs twice, a
* quarter period of the tone apart, and the two offsets give the envelope. Case 0
* passes no burst and is the reference for the offset of the deselect alone. Cases
* run from the longest delay down, so a large offset cannot reach a later case.
.param start0=1u deselect0={start0+3.0u+2.285714u+8u}
.param start1={deselect0+7.5u} deselect1={start1+3.0u+2.285714u+8u}
.param start2={deselect1+7.5u} deselect2={start2+3.0u+2.285714u+8.0714u}
.param start3={deselect2+7.5u} deselect3={start3+3.0u+2.285714u+6.5u}
.param start4={deselect3+7.5u} deselect4={start4+3.0u+2.285714u+6.5714u}
.param start5={deselect4+7.5u} deselect5={start5+3.0u+2.285714u+5u}
.param start6={deselect5+7.5u} deselect6={start6+3.0u+2.285714u+5.0714u}
.param start7={deselect6+7.5u} deselect7={start7+3.0u+2.285714u+3.5u}
.param start8={deselect7+7.5u} deselect8={start8+3.0u+2.285714u+3.5714u}
.param start9={deselect8+7.5u} deselect9={start9+3.0u+2.285714u+2u}
.param start10={deselect9+7.5u} deselect10={start10+3.0u+2.285714u+2.0714u}

* sequencer pulses through kit buffers
VSETIN SETIN 0 PWL(0 0 {start0} 0 {start0+1n} {vdd} {start0+180n} {vdd} {start0+181n} 0 {start1} 0
+ {start1+1n} {vdd} {start1+180n} {vdd} {start1+181n} 0 {start2} 0 {start2+1n} {vdd} {start2+180n}
+ {vdd} {start2+181n} 0 {start3} 0 {start3+1n} {vdd} {start3+180n} {vdd} {start3+181n} 0 {start4} 0
+ {start4+1n} {vdd} {start4+180n} {vdd} {start4+181n} 0 {start5} 0 {start5+1n} {vdd} {start5+180n}
+ {vdd} {start5+181n} 0 {start6} 0 {start6+1n} {vdd} {start6+180n} {vdd} {start6+181n} 0 {start7} 0
+ {start7+1n} {vdd} {start7+180n} {vdd} {start7+181n} 0 {start8} 0 {start8+1n} {vdd} {start8+180n}
+ {vdd} {start8+181n} 0 {start9} 0 {start9+1n} {vdd} {start9+180n} {vdd} {start9+181n} 0 {start10} 0
+ {start10+1n} {vdd} {start10+180n} {vdd} {start10+181n} 0)
VRSTIN RSTIN 0 PWL(0 0 0.3u 0 0.301u {vdd} 0.34u {vdd} 0.341u 0 {deselect0} 0 {deselect0+1n} {vdd}
+ {deselect0+40n} {vdd} {deselect0+41n} 0 {deselect1} 0 {deselect1+1n} {vdd} {deselect1+40n} {vdd}
+ {deselect1+41n} 0 {deselect2} 0 {deselect2+1n} {vdd} {deselect2+40n} {vdd} {deselect2+41n} 0
+ {deselect3} 0 {deselect3+1n} {vdd} {deselect3+40n} {vdd} {deselect3+41n} 0 {deselect4} 0
+ {deselect4+1n} {vdd} {deselect4+40n} {vdd} {deselect4+41n} 0 {deselect5} 0 {deselect5+1n} {vdd}
+ {deselect5+40n} {vdd} {deselect5+41n} 0 {deselect6} 0 {deselect6+1n} {vdd} {deselect6+40n} {vdd}
+ {deselect6+41n} 0 {deselect7} 0 {deselect7+1n} {vdd} {deselect7+40n} {vdd} {deselect7+41n} 0
+ {deselect8} 0 {deselect8+1n} {vdd} {deselect8+40n} {vdd} {deselect8+41n} 0 {deselect9} 0
+ {deselect9+1n} {vdd} {deselect9+40n} {vdd} {deselect9+41n} 0 {deselect10} 0 {deselect10+1n} {vdd}
+ {deselect10+40n} {vdd} {deselect10+41n} 0)
VHONIN HONIN 0 PWL(0 0 {start0+200n} 0 {start0+201n} {vdd} {deselect0-20n} {vdd} {deselect0-19n} 0
+ {start1+200n} 0 {start1+201n} {vdd} {deselect1-20n} {vdd} {deselect1-19n} 0 {start2+200n} 0
+ {start2+201n} {vdd} {deselect2-20n} {vdd} {deselect2-19n} 0 {start3+200n} 0 {start3+201n} {vdd}
+ {deselect3-20n} {vdd} {deselect3-19n} 0 {start4+200n} 0 {start4+201n} {vdd} {deselect4-20n} {vdd}
+ {deselect4-19n} 0 {start5+200n} 0 {start5+201n} {vdd} {deselect5-20n} {vdd} {deselect5-19n} 0
+ {start6+200n} 0 {start6+201n} {vdd} {deselect6-20n} {vdd} {deselect6-19n} 0 {start7+200n} 0
+ {start7+201n} {vdd} {deselect7-20n} {vdd} {deselect7-19n} 0 {start8+200n} 0 {start8+201n} {vdd}
+ {deselect8-20n} {vdd} {deselect8-19n} 0 {start9+200n} 0 {start9+201n} {vdd} {deselect9-20n} {vdd}
+ {deselect9-19n} 0 {start10+200n} 0 {start10+201n} {vdd} {deselect10-20n} {vdd} {deselect10-19n} 0)
VHOFFIN HOFFIN 0 PWL(0 0 0.36u 0 0.361u {vdd} 0.98u {vdd} 0.981u 0 {deselect0+60n} 0 {deselect0+61n}
+ {vdd} {start1-20n} {vdd} {start1-19n} 0 {deselect1+60n} 0 {deselect1+61n} {vdd} {start2-20n} {vdd}
+ {start2-19n} 0 {deselect2+60n} 0 {deselect2+61n} {vdd} {start3-20n} {vdd} {start3-19n} 0
+ {deselect3+60n} 0 {deselect3+61n} {vdd} {start4-20n} {vdd} {start4-19n} 0 {deselect4+60n} 0
+ {deselect4+61n} {vdd} {start5-20n} {vdd} {start5-19n} 0 {deselect5+60n} 0 {deselect5+61n} {vdd}
+ {start6-20n} {vdd} {start6-19n} 0 {deselect6+60n} 0 {deselect6+61n} {vdd} {start7-20n} {vdd}
+ {start7-19n} 0 {deselect7+60n} 0 {deselect7+61n} {vdd} {start8-20n} {vdd} {start8-19n} 0
+ {deselect8+60n} 0 {deselect8+61n} {vdd} {start9-20n} {vdd} {start9-19n} 0 {deselect9+60n} 0
+ {deselect9+61n} {vdd} {start10-20n} {vdd} {start10-19n} 0 {deselect10+60n} 0 {deselect10+61n}
+ {vdd} {deselect10+7.5u-20n} {vdd} {deselect10+7.5u-19n} 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* transmit bursts on the bus
* clipped 3.5 MHz sine, 4 Vpp around 2.5 V with edges of about 20 ns
.param fb=3.5e6 gain=4.55
.func burst(t0) {(time > t0 && time < t0 + 8/fb) ? max(-1, min(1, gain*sin(6.2831853*fb*(time - t0)))) : 0}
BSRC SRC 0 V = {2.5 + 2*(burst(start1+3u) + burst(start2+3u) + burst(start3+3u) + burst(start4+3u)
+ + burst(start5+3u) + burst(start6+3u) + burst(start7+3u) + burst(start8+3u) + burst(start9+3u)
+ + burst(start10+3u))}
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(XDCR) v(BUS)
echo "deselect_delay: transient to 200.0 us"
tran 5n 200.0u 0 5n
let offset = v(XDCR) - v(BUS)

* the case times again, since .param values do not reach the control block
let start0 = 1e-6
let deselect0 = start0 + 3e-6 + 2.285714e-6 + 8e-6
let start1 = deselect0 + 7.5e-6
let deselect1 = start1 + 3e-6 + 2.285714e-6 + 8e-6
let start2 = deselect1 + 7.5e-6
let deselect2 = start2 + 3e-6 + 2.285714e-6 + 8.0714e-6
let start3 = deselect2 + 7.5e-6
let deselect3 = start3 + 3e-6 + 2.285714e-6 + 6.5e-6
let start4 = deselect3 + 7.5e-6
let deselect4 = start4 + 3e-6 + 2.285714e-6 + 6.5714e-6
let start5 = deselect4 + 7.5e-6
let deselect5 = start5 + 3e-6 + 2.285714e-6 + 5e-6
let start6 = deselect5 + 7.5e-6
let deselect6 = start6 + 3e-6 + 2.285714e-6 + 5.0714e-6
let start7 = deselect6 + 7.5e-6
let deselect7 = start7 + 3e-6 + 2.285714e-6 + 3.5e-6
let start8 = deselect7 + 7.5e-6
let deselect8 = start8 + 3e-6 + 2.285714e-6 + 3.5714e-6
let start9 = deselect8 + 7.5e-6
let deselect9 = start9 + 3e-6 + 2.285714e-6 + 2e-6
let start10 = deselect9 + 7.5e-6
let deselect10 = start10 + 3e-6 + 2.285714e-6 + 2.0714e-6

* settled offset 6 to 7 us after each deselect, when the ringing is gone
let offset0 = 1e30
let from0 = deselect0 + 6e-6
let to0 = deselect0 + 7e-6
meas tran offset0 avg offset from=$&from0 to=$&to0
let offset1 = 1e30
let from1 = deselect1 + 6e-6
let to1 = deselect1 + 7e-6
meas tran offset1 avg offset from=$&from1 to=$&to1
let offset2 = 1e30
let from2 = deselect2 + 6e-6
let to2 = deselect2 + 7e-6
meas tran offset2 avg offset from=$&from2 to=$&to2
let offset3 = 1e30
let from3 = deselect3 + 6e-6
let to3 = deselect3 + 7e-6
meas tran offset3 avg offset from=$&from3 to=$&to3
let offset4 = 1e30
let from4 = deselect4 + 6e-6
let to4 = deselect4 + 7e-6
meas tran offset4 avg offset from=$&from4 to=$&to4
let offset5 = 1e30
let from5 = deselect5 + 6e-6
let to5 = deselect5 + 7e-6
meas tran offset5 avg offset from=$&from5 to=$&to5
let offset6 = 1e30
let from6 = deselect6 + 6e-6
let to6 = deselect6 + 7e-6
meas tran offset6 avg offset from=$&from6 to=$&to6
let offset7 = 1e30
let from7 = deselect7 + 6e-6
let to7 = deselect7 + 7e-6
meas tran offset7 avg offset from=$&from7 to=$&to7
let offset8 = 1e30
let from8 = deselect8 + 6e-6
let to8 = deselect8 + 7e-6
meas tran offset8 avg offset from=$&from8 to=$&to8
let offset9 = 1e30
let from9 = deselect9 + 6e-6
let to9 = deselect9 + 7e-6
meas tran offset9 avg offset from=$&from9 to=$&to9
let offset10 = 1e30
let from10 = deselect10 + 6e-6
let to10 = deselect10 + 7e-6
meas tran offset10 avg offset from=$&from10 to=$&to10

if offset0 > 1e29 | offset1 > 1e29 | offset2 > 1e29 | offset3 > 1e29 | offset4 > 1e29 | offset5 > 1e29 | offset6 > 1e29 | offset7 > 1e29 | offset8 > 1e29 | offset9 > 1e29 | offset10 > 1e29
  echo "deselect_delay: a measure did not run"
  quit 1
end
let reference = 1e3 * abs(offset0)
echo "reference_offset_mv = $&reference"

* envelope of the offset that each burst adds, in mV
let added0 = 1e3 * sqrt((offset1 - offset0)^2 + (offset2 - offset0)^2)
echo "added_8us_mv = $&added0"
let added1 = 1e3 * sqrt((offset3 - offset0)^2 + (offset4 - offset0)^2)
echo "added_6p5us_mv = $&added1"
let added2 = 1e3 * sqrt((offset5 - offset0)^2 + (offset6 - offset0)^2)
echo "added_5us_mv = $&added2"
let added3 = 1e3 * sqrt((offset7 - offset0)^2 + (offset8 - offset0)^2)
echo "added_3p5us_mv = $&added3"
let added4 = 1e3 * sqrt((offset9 - offset0)^2 + (offset10 - offset0)^2)
echo "added_2us_mv = $&added4"

* least delay that leaves 1 mV, interpolated on the log of the envelope
let least = -1
if added0 > 1
  echo "deselect_delay: 8 us still leaves more than 1 mV"
  quit 1
end
if least < 0 & added1 > 1
  let least = 6.5 + (8 - 6.5) * ln(added1) / (ln(added1) - ln(added0))
end
if least < 0 & added2 > 1
  let least = 5 + (6.5 - 5) * ln(added2) / (ln(added2) - ln(added1))
end
if least < 0 & added3 > 1
  let least = 3.5 + (5 - 3.5) * ln(added3) / (ln(added3) - ln(added2))
end
if least < 0 & added4 > 1
  let least = 2 + (3.5 - 2) * ln(added4) / (ln(added4) - ln(added3))
end
if least < 0
  echo "deselect_delay: every delay down to 2 us leaves at most 1 mV"
  let least = 2
end
echo "deselect_delay_us = $&least"

* keep the offset waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata deselect_delay.dat offset
.endc
.end
