* bhira-mux gate-source voltage under a passing burst
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers
* Reset at 1 us, static select at 2 us and deselect at 10 us, dynamic select at 14 us
* and deselect at 21 us.
VSETIN SETIN 0 PWL(0 0 2000n 0 2001n {vdd} 2180n {vdd} 2181n 0 14000n 0 14001n {vdd} 14180n {vdd} 14181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 10000n 0 10001n {vdd} 10040n {vdd} 10041n 0 21000n 0 21001n {vdd} 21040n {vdd} 21041n 0)
VHONIN HONIN 0 PWL(0 0 2180n 0 2181n {vdd} 9980n {vdd} 9981n 0)
VHOFFIN HOFFIN 0 PWL(0 0 10040n 0 10041n {vdd} 13980n {vdd} 13981n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* 4 Vpp bursts 200 ns after each select edge and again 4 us later
VBUS SRC 0 PWL(0 2.5 2200n 2.5 2210.0n 4.5 2332.9n 4.5 2352.9n 0.5 2475.7n 0.5 2495.7n 4.5 2618.6n 4.5 2638.6n 0.5 2761.4n 0.5 2781.4n 4.5 2904.3n 4.5 2924.3n 0.5 3047.1n 0.5 3067.1n 4.5 3190.0n 4.5 3210.0n 0.5 3332.9n 0.5 3352.9n 4.5 3475.7n 4.5 3495.7n 0.5 3618.6n 0.5 3638.6n 4.5 3761.4n 4.5 3781.4n 0.5 3904.3n 0.5 3924.3n 4.5 4047.1n 4.5 4067.1n 0.5 4190.0n 0.5 4210.0n 4.5 4332.9n 4.5 4352.9n 0.5 4475.7n 0.5 4485.7n 2.5 6000n 2.5 6010.0n 4.5 6132.9n 4.5 6152.9n 0.5 6275.7n 0.5 6295.7n 4.5 6418.6n 4.5 6438.6n 0.5 6561.4n 0.5 6581.4n 4.5 6704.3n 4.5 6724.3n 0.5 6847.1n 0.5 6867.1n 4.5 6990.0n 4.5 7010.0n 0.5 7132.9n 0.5 7152.9n 4.5 7275.7n 4.5 7295.7n 0.5 7418.6n 0.5 7438.6n 4.5 7561.4n 4.5 7581.4n 0.5 7704.3n 0.5 7724.3n 4.5 7847.1n 4.5 7867.1n 0.5 7990.0n 0.5 8010.0n 4.5 8132.9n 4.5 8152.9n 0.5 8275.7n 0.5 8285.7n 2.5 14200n 2.5 14210.0n 4.5 14332.9n 4.5 14352.9n 0.5 14475.7n 0.5 14495.7n 4.5 14618.6n 4.5 14638.6n 0.5 14761.4n 0.5 14781.4n 4.5 14904.3n 4.5 14924.3n 0.5 15047.1n 0.5 15067.1n 4.5 15190.0n 4.5 15210.0n 0.5 15332.9n 0.5 15352.9n 4.5 15475.7n 4.5 15495.7n 0.5 15618.6n 0.5 15638.6n 4.5 15761.4n 4.5 15781.4n 0.5 15904.3n 0.5 15924.3n 4.5 16047.1n 4.5 16067.1n 0.5 16190.0n 0.5 16210.0n 4.5 16332.9n 4.5 16352.9n 0.5 16475.7n 0.5 16485.7n 2.5 18000n 2.5 18010.0n 4.5 18132.9n 4.5 18152.9n 0.5 18275.7n 0.5 18295.7n 4.5 18418.6n 4.5 18438.6n 0.5 18561.4n 0.5 18581.4n 4.5 18704.3n 4.5 18724.3n 0.5 18847.1n 0.5 18867.1n 4.5 18990.0n 4.5 19010.0n 0.5 19132.9n 0.5 19152.9n 4.5 19275.7n 4.5 19295.7n 0.5 19418.6n 0.5 19438.6n 4.5 19561.4n 4.5 19581.4n 0.5 19704.3n 0.5 19724.3n 4.5 19847.1n 4.5 19867.1n 0.5 19990.0n 0.5 20010.0n 4.5 20132.9n 4.5 20152.9n 0.5 20275.7n 0.5 20285.7n 2.5)
XBUS SRC BUS 0 bhira_bus
XEL XDCR 0 bhira_element

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
save v(xcore.g) v(xcore.gb) v(xcore.d) v(xcore.cs) v(XDCR) v(BUS) v(VHV)
echo "vgs: transient to 24 us"
tran 1n 24u
let vgs = v(xcore.g) - v(xcore.cs)
let vgbs = v(xcore.gb) - v(xcore.cs)
let vds = v(xcore.d) - v(xcore.cs)
let vgd = abs(v(xcore.g) - v(xcore.d))

* find the peaks after the first reset
let g_static = 1e30
let g_dynamic = 1e30
let gb_peak = 1e30
let d_peak = 1e30
let gd_peak = 1e30
meas tran g_static max vgs from=1.9u to=10u
meas tran g_dynamic max vgs from=13.9u to=21u
meas tran gb_peak max vgbs from=1.9u to=21u
meas tran d_peak max vds from=1.9u to=21u
meas tran gd_peak max vgd from=1.9u to=21u

* gate drive from below: the held level with the bus idle, 3.9 us after each select and just
* before its second burst, and the least level while any of the four bursts passes
let held_static = 1e30
let held_dynamic = 1e30
let burst_s1 = 1e30
let burst_s2 = 1e30
let burst_d1 = 1e30
let burst_d2 = 1e30
meas tran held_static find vgs at=5.9u
meas tran held_dynamic find vgs at=17.9u
meas tran burst_s1 min vgs from=2.2u to=4.5u
meas tran burst_s2 min vgs from=6.0u to=8.3u
meas tran burst_d1 min vgs from=14.2u to=16.5u
meas tran burst_d2 min vgs from=18.0u to=20.3u
if held_static > 1e29 | held_dynamic > 1e29 | burst_s1 > 1e29 | burst_s2 > 1e29 | burst_d1 > 1e29 | burst_d2 > 1e29
  echo "vgs: a drive measure did not run"
  quit 1
end
let held_min = min(held_static, held_dynamic)
let burst_min = min(min(burst_s1, burst_s2), min(burst_d1, burst_d2))
let drive_min = min(held_min, burst_min)

* report only if every measure ran
if g_static > 1e29 | g_dynamic > 1e29 | gb_peak > 1e29 | d_peak > 1e29 | gd_peak > 1e29
  echo "vgs: a measure did not run"
  quit 1
end
let g_peak = max(g_static, g_dynamic)

* other island gates: MN1 and MN4 (GB-CS), the clamp's top device, MN3 and the restore device
* (D-CS) and the peak-hold diode (D-G)
let island = max(max(gb_peak, d_peak), gd_peak)
echo "g_static_v = $&g_static"
echo "g_dynamic_v = $&g_dynamic"
echo "g_cs_v = $&g_peak"
echo "gb_cs_v = $&gb_peak"
echo "d_cs_v = $&d_peak"
echo "g_d_v = $&gd_peak"
echo "island_v = $&island"
echo "max_v = $&g_peak"
echo "held_static_v = $&held_static"
echo "held_dynamic_v = $&held_dynamic"
echo "burst_min_v = $&burst_min"
echo "drive_min_v = $&drive_min"

* island junctions over every edge
* An island n+ node below CS forward-biases its junction into the p-well, the emitter of the
* kit's npn_05v5 whose collector is the deep n-well. A p+ cascode drain above VHV does the same
* to the vertical pnp of its n-well. A reverse-biased junction counts as no forward bias.
let below_d = v(xcore.cs) - v(xcore.d)
let below_g = v(xcore.cs) - v(xcore.g)
let below_gb = v(xcore.cs) - v(xcore.gb)
let above_d = v(xcore.d) - v(VHV)
let above_gb = v(xcore.gb) - v(VHV)
let below_d_peak = 1e30
let below_g_peak = 1e30
let below_gb_peak = 1e30
let above_d_peak = 1e30
let above_gb_peak = 1e30
meas tran below_d_peak max below_d from=1.9u to=24u
meas tran below_g_peak max below_g from=1.9u to=24u
meas tran below_gb_peak max below_gb from=1.9u to=24u
meas tran above_d_peak max above_d from=1.9u to=24u
meas tran above_gb_peak max above_gb from=1.9u to=24u
if below_d_peak > 1e29 | below_g_peak > 1e29 | below_gb_peak > 1e29 | above_d_peak > 1e29 | above_gb_peak > 1e29
  echo "vgs: a junction measure did not run"
  quit 1
end

* report each as a magnitude
let below_cs = 0
let below_d_peak = max(below_d_peak, 0)
echo "cs_above_d_v = $&below_d_peak"
let below_cs = max(below_cs, below_d_peak)
let below_g_peak = max(below_g_peak, 0)
echo "cs_above_g_v = $&below_g_peak"
let below_cs = max(below_cs, below_g_peak)
let below_gb_peak = max(below_gb_peak, 0)
echo "cs_above_gb_v = $&below_gb_peak"
let below_cs = max(below_cs, below_gb_peak)
let junction_fwd = below_cs
let above_d_peak = max(above_d_peak, 0)
echo "d_above_vhv_v = $&above_d_peak"
let junction_fwd = max(junction_fwd, above_d_peak)
let above_gb_peak = max(above_gb_peak, 0)
echo "gb_above_vhv_v = $&above_gb_peak"
let junction_fwd = max(junction_fwd, above_gb_peak)
echo "below_cs_v = $&below_cs"
echo "junction_fwd_v = $&junction_fwd"

* keep the gate-source waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata vgs.dat vgs v(BUS)
.endc
.end
