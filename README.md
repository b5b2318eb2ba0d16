# bhira-mux

bhira-mux is the element-select switch of a PMUT matrix-probe chip on SKY130. It connects one transducer element to one column bus, passes 4 Vpp bipolar transmit pulses around 2.5 V when selected and blocks them when not. The switch is a back-to-back nfet_g5v0d10v5 pair in an isolated p-well whose body is the floating common source. A pulse-triggered floating gate driver sets and resets a latch on that island, and its pulse currents come from nfet_01v8 copies of the bias reference with res_high_po source resistors. Those source resistors are the low-injection technique of the design it ports (Tileable ultrasound array modules with multiplexing ASICs, section II.D). A SystemVerilog sequencer turns the select and mode pins into set, reset and hold pulses. The switch, driver and clamps form the drawn core, bhira_core, which every bench simulates from its extracted layout.

```
                VDD                               VHV
                 |                                 |
  +--------------+------+  NBIAS  +----------------+---------------+
  | bias: beta multiplier|-------->| driver: R_S pulse legs, push   |
  | with start-up        |         | mirrors, pull cascodes          |
  +----------------------+         |   island on CS:                 |
                                   |   D --clamp-- CS                |
  +----------------------+  SET    |   D --diode--> G                |
  | sequencer            |-------->|   latch MN1 (G), MN2 (GB)       |  G
  | CLK RST_N SEL MODE   |  RST    |   GB --clamp-- CS               |---+
  | (sky130_fd_sc_hd)    |  HON    +----------------+---------------+   |
  +----------------------+  HOFF                    | CS                |
                                                    |                   |
                       XDCR --| M1 |----------------+------| M2 |------ BUS
                              isolated p-well (body CS) over deep n-well (VHV)
```

## Results

The figures below come from the run `signoff run signoff/bhira_mux.toml` of `make test` (see Getting started). In every bench that holds the core, the core is the extraction of the drawn layout (Magic, capacitance only). The bias reference and the kit's pin buffers stay schematics, which is why signoff reports each row as met on the schematic. The sequencer acts at transistor level in the short scan and the start-up bench, and through d_cosim of its synthesised netlist, behind kit output buffers, in the long scan and the turn-on bench.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| on-resistance, 0.5 to 4.5 V, both modes (ohm) | at most 400 | 171.7 | 164.1 | 187.6 | extracted core |
| peak glitch at the element (mV) | at most 20 | 1.32 | 1.21 | 1.58 | extracted core |
| peak glitch, 8 mismatch samples (mV) | at most 20 | 1.39 worst | | | extracted core |
| off-isolation at 3.5 MHz (dB) | at least 40 | 69.8 | 70.2 | 69.2 | extracted core |
| gate-source voltage during a 4 Vpp pulse (V) | at most 5.0 | 3.84 | 3.87 | 3.88 | extracted core |
| largest other island gate voltage during a 4 Vpp pulse (V) | at most 5.0 | 4.46 | 4.51 | 4.42 | extracted core |
| dynamic gate droop over 200 us at 70 C (%) | at most 10 | 3.23 | 2.89 | 3.54 | extracted core |
| select edge to switch on (ns) | at most 200 | | 99.3 | | extracted core, co-simulated sequencer |
| static VHV current (uA) | at most 20 | 5.67 | | | extracted core |
| static VHV current, 8 mismatch samples (uA) | at most 20 | 5.96 worst | | | extracted core |
| short scan errors | 0 | 0 | 0 | 0 | extracted core, transistor-level sequencer |
| short scan CPU time (s) | | 133 | 145 | 144 | extracted core, transistor-level sequencer |
| long scan errors, 16 events | 0 | 0 | | | extracted core, co-simulated sequencer |
| long scan CPU time (s) | | 189 | | | extracted core, co-simulated sequencer |
| bias settling after both supplies are up (us) | at most 20 | 0.00 | 0.11 | 0.00 | extracted core, transistor-level sequencer |
| gate-source voltage after power-up with the latch on (V) | at most 0.5 | 0.00001 | 0.00004 | 0.00003 | extracted core, transistor-level sequencer |
| sequencer testbench failures, Icarus and Verilator | 0 | 0 | | | RTL and gate netlist |
| outputs unknown after reset in Icarus | 0 | 0 | | | RTL and gate netlist |

Both stretch rows are met (on-resistance under 250 ohm, glitch under 5 mV). The drawn core alone, with the bias schematic and kit-cell pin drivers around it, gives 171.1, 162.1 and 184.7 ohm at tt, slow and fast (row core_ron, at most 400 ohm) in `signoff run signoff/bhira_core.toml`, which also reports zero DRC errors in Magic's full rules and the kit's KLayout deck and an LVS match. The open items, with their reasons, are listed in `signoff/pending`, which `make test` prints.

## Layout

![Drawn core](doc/bhira_core.png)

The drawn core measures 127.8 um x 135.3 um, 17,291 um2 (signoff figure bhira_core.area_um2 in `signoff run signoff/bhira_core.toml`). Its layout is drawn by `layout/bhira_core.tcl` from the kit's Magic device generators, with every wire placed by coordinates. The picture is generated by `make core-png` (doc/render_core.py) from the GDS that `make layout` writes.

The core contains three blocks and the wiring between them. The island on the right holds the switch pair, both clamps and the latch in one isolated p-well over deep n-well, with its p-tap ring on CS and an n-well ring on VHV. M1 and M2 are one row of eight fingers whose drains alternate XDCR and BUS around shared CS sources. XDCR leaves on the east edge and BUS on the west edge, and no wire of one crosses the other. The pulse legs on the left are one array of identical unit cells, each an nfet_01v8 with its straight res_high_po bar, with a dummy at each end and each push leg beside its pull leg. The cascodes sit in a row above the legs. The block along the top holds the pfet mirrors in n-wells on VHV, the cascode bias chain, the three MIM capacitors and the CS tie of 18 straight bars. A channel of met4 tracks joins the blocks.

Magic extracts no junction diode. The p-well to deep n-well junction appears as a capacitance of 28.3 fF from CS to VHV, where the schematic carried 25 fF. The n-well of the peak-hold pfet, which is tied to G, appears as part of the capacitance from G to VSS (5.6 fF with the wiring). No pfet well sits on D. The pfet's own source junction on D lies inside that well and stays part of the device model. These well junctions are therefore carried as capacitances only, and their reverse currents are not modelled.

## Mismatch and crossings

`make mismatch` runs 30 fixed seeds of the glitch and static-current benches at tt on the extracted core, outside CI (`signoff sim signoff/bhira_mux.toml glitch iq --corner tt --samples 30`). The mean and sigma below were computed from the 30 values of its spec/values.csv.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| peak glitch (mV) | 1.31 | 0.04 | 1.39 | 20 |
| static VHV current (uA) | 5.66 | 0.21 | 6.11 | 20 |

`make crossings` runs the row benches outside CI at five crossings of the specification's ranges (ss at 70 C, ff at 0 C and at 70 C with low supplies, ss at 0 C with low resistors, ff at 70 C with high resistors). On the extracted core every row held: on-resistance 204.8 ohm worst (ss, 70 C), glitch 1.50 mV, isolation 69.2 dB, gate-source voltage 4.03 V, island gates 4.63 V, droop 3.72 %, bias start-up 0.26 us. The design review lists where each worst case occurs.

## Getting started

You need the SKY130 PDK (sky130A) under `$PDK_ROOT`. Run one bench at one corner with

```
make sim BENCH=glitch CORNER=ss VHV=9.0 TEMP=0
```

`BENCH` is one of ron, glitch, isolation, vgs, droop, ton, iq, scan, scan_long, startup, core_ron, or the design benches clamp_iv, latch and pushpull. `CORNER` is tt, slow or fast (ss and ff name slow and fast). `VHV`, `VDD` and `TEMP` override the corner's values. The run folder is `build/sim/BENCH`. The default is the glitch bench at tt, which takes about two minutes.

Build everything from source, run the project's own tests and the whole sign-off with

```
make test
```

| target | what it does |
|---|---|
| `make layout` | draws the core with Magic into build/layout/bhira_core.gds |
| `make drc` | DRC of the core in Magic's full rules and the kit's KLayout deck |
| `make lvs` | Magic extraction and netgen match against cells/bhira_core.spice |
| `make pex` | capacitance extraction, written to build/extracted/bhira_core.spice |
| `make rtl` | the sequencer testbench in Icarus Verilog and Verilator |
| `make mismatch` | 30 seeds of glitch and static current at tt, outside CI |
| `make crossings` | the row benches at the crossings of the specification's ranges, outside CI |
| `make core-png` | the picture of the drawn core |

`make drc`, `make lvs` and `make pex` run the project's sign-off command on the core's configuration, so their results are exactly those of CI.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every bench, with XSPICE d_cosim for the co-simulated sequencer |
| Magic | the core layout, its DRC and its extraction |
| netgen | LVS of the core |
| KLayout | the kit's DRC deck, and the picture of the layout (Python module) |
| Yosys with read_slang | synthesis of the sequencer to sky130_fd_sc_hd and its transistor netlist |
| Icarus Verilog and Verilator | the sequencer testbench and the d_cosim model |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Tcl 8.6 and GNU make | scripts and targets |

OpenVAF and OpenROAD will be needed by the model and flow targets, which are not built yet.

## Ports

| port | direction | level | function |
|---|---|---|---|
| XDCR | analog | 0.5 to 4.5 V | transducer element |
| BUS | analog | 0.5 to 4.5 V, idle 2.5 V | column bus |
| CLK | input | VDD logic | 50 MHz sequencer clock |
| RST_N | input | VDD logic | active-low reset |
| SEL | input | VDD logic, synchronous to CLK | 1 selects the element |
| MODE | input | VDD logic, synchronous to CLK | 1 static (held by bias current), 0 dynamic (latched) |
| VHV | supply | 9.0 to 10.0 V | pulse mirrors, deep n-well |
| VDD | supply | 1.62 to 1.98 V | logic and bias reference |
| VSS | supply | 0 V | ground |

Hold RST_N low until VDD and VHV have both been in range for at least 20 us. The latch powers up in an unknown state, and the reset pulse that follows the release of RST_N must find the bias running.

## Operation

A rising SEL starts a set pulse of 9 clock cycles, and a falling SEL starts a reset pulse of 2 cycles. At least one idle cycle separates opposite pulses. Every current pushed into the floating island during a pulse is pulled out on the same pulse, so the element sees almost no charge.

Each state is held differently in each mode.

| state | static mode (MODE = 1) | dynamic mode (MODE = 0) |
|---|---|---|
| on | HON pushes about 1.9 uA into the drive node, which returns through the clamp and the on channel to the bus. G keeps the charge of the set pulse behind the peak-hold diode, and MN2 holds GB at CS. | No current flows. G keeps its charge against leakage (droop at most 3.7 % over 200 us at 70 C at the corners and crossings), and MN2 holds GB at CS. |
| off | HOFF pushes about 0.43 uA into GB and pulls the same from G, so MN1 holds G at CS. | No current flows. GB decays, MN1 drifts to its threshold, and the off state rests on G holding no charge. In the review of the first cut (schematic) GB fell below 1 V within about 100 us at 70 C, and a blocked burst lifted G only 0.19 V above CS. |

HON and HOFF drop the cycle before an opposite pulse.

## Porting

| change | published design | bhira-mux | why |
|---|---|---|---|
| voltage | +/-20 V supplies, 38 Vpp | VHV 9 to 10 V, 4 Vpp around 2.5 V, about 4 V of gate drive | signal plus gate drive must stay under VHV with 5 V gates |
| body isolation | high-voltage DMOS devices | nfet_g5v0d10v5 in an isolated p-well over deep n-well, body on CS | back-to-back bodies block either polarity |
| resistor | high-resistance poly | res_high_po | the kit's high-value poly with corner and mismatch models |
| pitch | 327 um x 382 um cell | drawn core of 127.8 um x 135.3 um | 10 V devices reach 170 ohm with 24 um per device |

Design failures met so far are in `doc/failures.rst`, and the design reviews of the plan and of the first cut are in `doc/design_review.rst`.
