# Switch core model

`bhira_core.va` is a Verilog-A model of the drawn core `bhira_core`: the back-to-back pass pair, its held gate with the set, reset and hold drive, the clamp and the latch, and the common source tie. It has the port order of the subcircuit in `cells/bhira_core.spice`, so a testbench can replace the core's `X` line with an `N` line that names the model card. Its parameters are fitted at each corner from transistor runs of the extracted core by `fit.tcl`.

## Using the model

`make model-compile` compiles the model with OpenVAF into `build/model/bhira_core.osdi`. `make model` compiles it, runs the model bench at tt, slow and fast, and copies each corner's fitted parameters to `build/model/fit/CORNER.txt` and its model card to `build/model/fit/CORNER.spice`.

Load the compiled model before the circuit is parsed, include the card of your corner and place the instance:

```
.control
pre_osdi build/model/bhira_core.osdi
.endc
.include build/model/fit/tt.spice
NCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core_model
```

The kit buffers that drive SET, RST, HON and HOFF stay in the testbench. The model reads each of these pins as asserted above VDD/2. NBIAS is not used by the model, but keep it connected so that the line matches the core's.

| Port | Use in the model |
|---|---|
| XDCR, BUS | switch terminals, each with its half of the channel to the internal common source cs |
| SET | pushes the gate up to `vgs_clamp` |
| RST | pulls the gate down to cs |
| HON | keeps the gate from drooping below `vgs_floor` |
| HOFF | holds the gate on cs through the latch |
| NBIAS | not used |
| VHV | source of the pushes into the gate and into cs |
| VDD | logic threshold of the pin inputs |
| VSS | ground of the pulls, the tie capacitor and the off-state capacitances |

## Equations

Each half carries a triode current from its drain to cs, `beta / (1 + theta vgst) (vgst - vds/2) vds`, with `vgst` a smooth function of the gate-source voltage above `vt`. The drain voltage saturates smoothly at `vgst`, and a negative `vds` swaps drain and source. One half then has the small-signal resistance `(1 + theta vgst) / (beta vgst)`, so the on-resistance of the pair is twice that.

The gate is the internal node g. A set pulse pushes `i_set` into g and clamps it exponentially at `vgs_clamp`. The clamp turns off with the push, so g keeps the clamp level after the pulse. A reset pulse pulls `i_reset` out of g, and the latch (`g_latch` small-signal, limited to `i_latch`) holds g on cs once it is below `vgs_latch`, or while HOFF is asserted, except during a set pulse. HON pushes `i_hon` through the clamp into cs, and into g only when g has drooped to `vgs_floor`. The set, reset and hold-off currents each have a pull of the same size, so these pulses leave the island with no net charge. The hold-on current leaves through the switch, as it does in the core. The gate droops with the time constant `tau_droop` through a conductance from g to cs.

The gate has `c_gate` to cs, `c_ov_xdcr` and `c_ov_bus` to the drains and `c_couple` to ground. While the switch is on, cs follows the signal and `c_couple` holds g back, so the held gate-source voltage falls by `c_couple` over the total gate capacitance for every volt of signal. This fall is what makes the on-resistance rise with the signal level.

With the switch off, XDCR and BUS couple to cs through `c_xdcr` and `c_bus`, and cs has `c_tie` (the 16 x 16 um MIM) and `c_cs` to ground. The tie `r_tie` runs from BUS to cs through a limiter, which passes current only while XDCR stands more than `v_limit` above cs, as the limiter nfet whose gate is XDCR does. While a set pulse runs, `g_restore` joins cs to BUS, as the restore device whose gate is the drive node does before the channels open. `g_restore` (50 uS) is a fixed value, not fitted. Each pin also has a shunt to ground (`c_xdcr_vss`, `c_bus_vss`).

The element keeper joins XDCR to BUS in every state, as two halves of `r_keep` with `c_keep` to ground between them. It gives the off element the DC level of the bus and carries most of the coupling from BUS to XDCR over the whole band. Its bars and their wiring have capacitance along their length, so the keeper is an RC line whose coupling falls off above a few MHz, and `c_keep` stands for that line.

## Fit

The model bench (`benches/model/run.tcl`) runs on the extracted core at each corner:

- the on-resistance sweep of the ron testbench, with a test current of +/-100 uA at signal levels of 0.5 to 4.5 V in static mode, dynamic mode and 200 us later
- two AC runs from 0.5 to 20 MHz with the switch held off, one driving XDCR and one driving BUS, with cs and g probed, and a lone tie capacitor of the same size. XDCR is held 2 V above the idle bus for these runs, so the limiter is fully on and the tie acts as a resistor. The same deck first solves the operating point at the idle bus level, where XDCR minus cs gives `v_limit`, and it runs the 18 tie bars alone with 1 V across them for `r_tie` and the keeper alone with 1 V across it for `r_keep`
- the same two AC runs on the keeper alone, at the DC levels of the pins, because the bars' resistance depends on the voltage across them. The keeper is taken from the core's own netlist (every res_xhigh_po of the core, with the capacitance of its inner nets and the far end of each capacitor grounded), so it carries the wiring of the drawn keeper

`fit.tcl` turns these into parameters:

| Parameter | Taken from |
|---|---|
| `beta`, `theta` | least-squares fit of each half's resistance to 1 / (vgs - `vt`) over every level and mode |
| `vgs_clamp` | held gate-source voltage at 2.5 V, from a straight-line fit over the levels of both modes |
| `c_couple` | the fall of that line per volt of signal, with the gate capacitances of the off-state fit |
| `tau_droop` | held gate-source voltage at 2.5 V after the dynamic sweep and 177 us later |
| `i_set`, `i_reset` | gate slew between 20 and 80 % of the set and reset edges, times the total gate capacitance |
| `c_xdcr`, `c_bus`, `c_ov_xdcr`, `c_ov_bus`, `c_gate`, `g_latch`, `c_cs`, pin shunts | one least-squares solve of both AC runs over every frequency, with any part that comes out negative held at zero; the solve also takes the tie's conductance and the limiter's transconductance from XDCR, which only keep the other parts clean |
| `r_tie`, `v_limit` | the lone tie bars, and XDCR minus cs at the idle operating point in static off |
| `r_keep` | the keeper alone, 1 V across it |
| `c_keep` | the keeper alone: a straight line through the origin of Im(-1 / (r y21)) against w r, with r = `r_keep` / 2, over every frequency of both AC runs |
| `c_tie` | the lone tie capacitor |

Before the solve, `fit.tcl` subtracts the pin currents of the keeper alone from those of the core. The keeper is thus a known term, and neither its coupling, which outweighs the rest of the network between the pins, nor its RC line behaviour can leak into the other parts. Its capacitance to ground is subtracted with it, so the pin shunts do not include it. The lone bars of the kit alone, without the drawn keeper's wiring, left enough of the keeper in the pin currents to halve `c_cs` at tt. The fit stops with an error if the core carries less than half of the lone keeper's coupling at the lowest frequency, which is the case for a netlist without the keeper.

`vt` (0.8 V), `vgs_floor`, `i_hon`, `i_hoff`, `i_latch` and `vgs_latch` keep the defaults in `bhira_core.va`. The defaults of the fitted parameters are the tt fit of the CI run at commit 8496026, rounded to three or four digits.

The bench then runs the model through the same sweep and AC runs. It prints `ron_error_pct`, the worst on-resistance error of the model against the transistors over every level and mode, which the model_ron row holds to 10 %, and `offstate_error_db`, the worst error of the BUS to XDCR transfer over 0.5 to 20 MHz.

## Results

Model bench on the extracted core, in the CI run of `make test` at commit 8496026.

| Figure | tt | slow | fast |
|---|---|---|---|
| `ron_error_pct` | 2.72 | 2.25 | 3.21 |
| transistor on-resistance, worst (ohm) | 191.3 | 183.6 | 208.7 |
| `ron_fit_ohm`, model at `vgs_clamp` | 181.1 | 173.8 | 197.2 |
| `vgs_hold_v` | 3.041 | 3.035 | 3.117 |
| `c_drain_ff` (XDCR to cs) | 7.2 | 7.2 | 7.2 |
| `c_cs_ff` | 255 | 264 | 225 |
| `c_tie_ff` | 522 | 589 | 459 |
| `r_keep_mohm` | 3.98 | 4.58 | 3.38 |
| `c_keep_ff` | 13.3 | 15.0 | 11.3 |
| `offstate_error_db` | 0.82 | 0.75 | 0.85 |
| `iso_min_db`, least isolation over 1 to 10 MHz | 54.82 | 56.06 | 53.38 |
| `scanline_errors`, of 128 events | 0 | 0 | 0 |

## Long records

After the comparison, the model bench runs two records on the model it has just fitted, at every corner.

- The off-isolation spectrum: 8-cycle 4 Vpp bursts around 2.5 V at 17 frequencies from 0.5 to 20 MHz, 4 us apart, on the bus through its 50 ohm source and cable, with the element and its probe on XDCR and the model held off in static mode (HOFF asserted) and in dynamic mode (no pin asserted). Each burst's isolation is the bus over the element peak-to-peak, as in the isolation testbench. It prints `iso_min_db`, the least isolation of both modes over 1 to 10 MHz (row model_isolation, at least 40 dB), and writes `spectrum.dat` in the run folder. `make datasheet` plots it.
- The scan line: 16 blocks of 14 us, alternating static and dynamic mode, each with a blocked transmit, a blocked echo, a select, two transmits and two echoes that pass, and a deselect, 128 events in all. The sequencer is the synthesised netlist through d_cosim behind kit buffers. A passed transmit must reach the element within 3 dB, a passed echo must reach the bus at the level that a 400 ohm switch gives, a blocked one must stay below -40 dB, and a select or deselect must move the element by at most 20 mV. It prints `scanline_errors` (row model_scanline) and writes each event's figure to `scanline_events.txt`.

`make records` (the same as `make model`) collects both records into build/model/records.
