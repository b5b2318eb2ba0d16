# bhira-mux

bhira-mux is the element-select switch of a PMUT matrix-probe chip on SKY130. It connects one transducer element to one column bus, passes 4 Vpp bipolar transmit pulses around 2.5 V when selected and blocks them when not. The switch is a back-to-back nfet_g5v0d10v5 pair in an isolated p-well whose body is the floating common source. A pulse-triggered floating gate driver sets and resets a latch on that island, and its pulse currents come from nfet_01v8 copies of the bias reference with res_high_po source resistors. Those source resistors are the low-injection technique of the design it ports (Tileable ultrasound array modules with multiplexing ASICs, section II.D). A SystemVerilog sequencer turns the select and mode pins into set, reset and hold pulses.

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

Every figure below comes from the schematic (transistor level, kit devices, estimated wire loads) in the run `signoff run signoff/bhira_mux.toml`. No figure comes from an extracted layout yet, because the core is not drawn yet. The sequencer acts at transistor level in the short scan and the start-up bench, and through d_cosim of its synthesised netlist, behind kit output buffers, in the long scan and the turn-on bench.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| on-resistance, 0.5 to 4.5 V, both modes (ohm) | at most 400 | 151.7 | 147.6 | 166.3 | schematic |
| peak glitch at the element (mV) | at most 20 | 1.05 | 0.92 | 1.53 | schematic |
| peak glitch, 8 mismatch samples (mV) | at most 20 | 2.13 worst | | | schematic |
| off-isolation at 3.5 MHz (dB) | at least 40 | 72.2 | 72.6 | 71.5 | schematic |
| gate-source voltage during a 4 Vpp pulse (V) | at most 5.0 | 4.51 | 4.46 | 4.69 | schematic |
| dynamic gate droop over 200 us at 70 C (%) | at most 10 | 2.17 | 2.03 | 2.41 | schematic |
| select edge to switch on (ns) | at most 200 | | 101.2 | | schematic |
| static VHV current (uA) | at most 20 | 5.67 | | | schematic |
| static VHV current, 8 mismatch samples (uA) | at most 20 | 5.90 worst | | | schematic |
| short scan errors, transistor-level sequencer | 0 | 0 | 0 | 0 | schematic |
| short scan CPU time (s) | | 43.9 | 43.5 | 43.8 | schematic |
| long scan errors, 16 events | 0 | 0 | | | schematic |
| long scan CPU time (s) | | 24.4 | | | schematic |
| bias settling after both supplies are up (us) | at most 20 | 0.07 | 0.16 | 0.00 | schematic |
| gate-source voltage after power-up with the latch on (V) | at most 0.5 | 0.00003 | 0.00004 | 0.00003 | schematic |

Both stretch rows are met on the schematic (on-resistance under 250 ohm, glitch under 5 mV). The open items, with their reasons, are listed in `signoff/pending`, which `make test` prints.

## Getting started

You need the SKY130 PDK (sky130A) under `$PDK_ROOT`. Run one bench at one corner with

```
make sim BENCH=glitch CORNER=ss VHV=9.0 TEMP=0
```

`BENCH` is one of ron, glitch, isolation, vgs, droop, ton, iq, scan, scan_long, startup, or the design benches clamp_iv, latch and pushpull. `CORNER` is tt, slow or fast (ss and ff name slow and fast). `VHV`, `VDD` and `TEMP` override the corner's values. The run folder is `build/sim/BENCH`. The default is the scan bench at tt.

Build everything from source, run the project's own tests and the whole sign-off with

```
make test
```

`make rtl` runs the sequencer testbench in Icarus Verilog and Verilator. `make crossings` runs the row benches outside sign-off at the crossings of the specification's ranges: slow at 70 C, fast at 0 C and at 70 C with low supplies, slow at 0 C with low resistors, and fast at 70 C with high resistors.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every bench, with XSPICE d_cosim for the co-simulated sequencer |
| Yosys with read_slang | synthesis of the sequencer to sky130_fd_sc_hd and its transistor netlist |
| Icarus Verilog and Verilator | the sequencer testbench and the d_cosim model |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Tcl 8.6 and GNU make | scripts and targets |

Magic, netgen, OpenVAF and OpenROAD will be needed by the layout, model and flow targets, which are not built yet.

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

A rising SEL starts a set pulse of 9 clock cycles, and a falling SEL starts a reset pulse of 2 cycles. At least one idle cycle separates opposite pulses. In static mode HON holds the drive node while the switch is on and HOFF holds the off state, and both drop the cycle before an opposite pulse. Every current pushed into the floating island during a pulse is pulled out on the same pulse, so the element sees almost no charge.

## Porting

| change | published design | bhira-mux | why |
|---|---|---|---|
| voltage | +/-20 V supplies, 38 Vpp | VHV 9 to 10 V, 4 Vpp around 2.5 V, about 4.5 V of gate drive | signal plus gate drive must stay under VHV with 5 V gates |
| body isolation | high-voltage DMOS devices | nfet_g5v0d10v5 in an isolated p-well over deep n-well, body on CS | back-to-back bodies block either polarity |
| resistor | high-resistance poly | res_high_po | the kit's high-value poly with corner and mismatch models |
| pitch | 327 um x 382 um cell | core planned under 120 um x 120 um | 10 V devices reach 150 ohm with 24 um per device |

Design failures met so far are in `doc/failures.rst`, and the design review of the plan is in `doc/design_review.rst`.
