Design failures
===============

Each entry gives the failing case, its cause and the fix. Figures come from runs of ``signoff sim`` at the corner named, on the schematic unless an entry names the extracted core or another run.

Bias mirror on VHV lost a third of its current
----------------------------------------------

The first bias reference ran its PMOS mirror from VHV with pfet_g5v0d10v5 devices and an nfet_g5v0d10v5 cascode. At tt the diode leg carried 3.5 uA, but the beta-multiplier devices saw 14 uA and 2.4 uA, and the VHV current was 43 uA instead of about 7 uA.

Cause: the kit's 5 V device models carry strong impact ionization. At 6 to 7 V drain-source and a few microamperes, 30 to 50 % of the channel current flows to the body, so the mirror output delivered more than it drew and the cascode delivered less.

Fix: the reference runs from VDD with 1.8 V devices only (cells/bhira_bias.spice). The unit leg then carries 1.9 uA at tt, 1.6 uA at slow and 2.4 uA at fast, and the pulse legs of the driver copy it. Any 5 V device that carries current at several volts must be balanced against its partner or have its body current counted.

Gate followed the drive node down
---------------------------------

With the n-well of the D-to-G pfet diode on D, the gate lost 0.8 V within 3 us of a set pulse at tt, and dynamic Vgs fell from 3.9 to 2.7 V at slow within 100 us.

Cause: when D falls back along the clamp after the pulse, the junction between the diode's p+ on G and its n-well on D is forward biased, so G discharges into D.

Fix: the diode's n-well is tied to G. Droop at 70 C was then 2.0 to 2.4 % on the first cut's schematic. The pfet diode has since been replaced by an nfet in the island p-well (see Peak-hold pfet was a vertical pnp).

Held gate drained at 70 C
-------------------------

Dynamic droop over 200 us at 70 C was 8.6 %.

Cause: the switched 5 V cascodes at L = 0.5 um leak about 200 pA with 4 V across them, and the reset pull path hangs on G.

Fix: the switched cascodes are 2 um long, which brings the leakage into G to about 30 pA.

Hold-off push above hold-off pull
---------------------------------

At fast and 70 C the hold-off push into GB was 35 to 60 % above the pull from G, which put a net current into the island in static off.

Cause: impact ionization in a pull cascode at 5.3 V and in the output pfet of the push mirror at 3.6 V.

Fix: three stacked cascodes from the pulse legs and a pfet output cascode at the mirror keep every current-carrying 5 V device near 3 V. Push and pull now agree within 2 %.

Floating common source moved the element
----------------------------------------

With CS floating in static off, the small hold-off surplus moved the element by 109 mV over 100 us. A bare 1 Mohm tie from BUS to CS let a blocked burst pump the element by 36 mV through M1's body diode.

Cause: CS has no DC path while both channels are off.

Fix: 1 Mohm of res_high_po from BUS to CS and 0.5 pF of MIM from CS to VSS. Bursts below about 2 MHz still pumped the element through that tie, so it now ends in a limiter (see Blocked bursts pumped the off element).

Parasitic junction model broke current balance
----------------------------------------------

With the kit's p-well to deep n-well diode model on CS, the glitch at tt was 262 mV and the off-isolation 14.7 dB at tt and 13.9 dB at slow. CS held at 2.5 V through 1 Mohm settled at 0.29 V, with 2.2 uA going to no terminal.

Cause: in ngspice 45 the kit's parasitic diode models (diode_pw2dn, diode_ps2dn, and diode_pw2nd_05v5 as well) carry no DC current with areas in square micrometres and give nonsense with areas in square metres, and on a node shared with MOS devices current is lost.

Fix: the junction is carried as its capacitance (25 fF from CS to VHV). Glitch is 1.05 mV and isolation 72.2 dB at tt.

Transistor-level flip-flops miscounted
--------------------------------------

With a time step above about 0.25 ns, the sequencer at transistor level gave a set pulse of one cycle instead of nine, and SET and HON high together.

Cause: ngspice's step control passes over the internal transitions of the kit flip-flops.

Fix: the short scan and the start-up bench run the clock only in bursts and place breakpoints every 0.25 ns across each burst. The turn-on and long-scan benches run the synthesised netlist through d_cosim behind kit output buffers. Only one Icarus d_cosim instance can run in one ngspice process, and a reset of the circuit breaks it, so the start-up cases run one after another with the transistor-level sequencer.

Cable model held the time step down
-----------------------------------

The first cable model, four LC sections of 50 ohm, rang at about 130 MHz after every edge and held the time step near 0.5 ns over the whole run, so the turn-on bench took 3 minutes.

Fix: the cable is electrically short at 3.5 MHz and is lumped as 100 pF behind the 50 ohm source.

On-resistance offset with no test current
-----------------------------------------

A DC on-resistance reading scaled with the signal level.

Cause: the nfet_g5v0d10v5 model passes about 13 uA per volt of CS level between the drains with no test current applied.

Fix: the ron bench applies a test current of +100 uA and -100 uA and takes the difference, so the offset cancels.

Random stimulus differed between simulators
-------------------------------------------

The sequencer testbench drove different pins in Icarus and Verilator from the same seed.

Cause: the two simulators evaluate the arguments of one call in a different order.

Fix: each random value is drawn into its own variable before the call.

Island gates above 5 V at the end of each pulse
-----------------------------------------------

With clamp devices 0.75 um wide, GB reached 5.33 V above CS at the end of each reset pulse at fast and D reached 5.38 V at the end of each set pulse, against 4.85 V and 5.0 V during the pulses (schematic).

Cause: when SET or RST falls, the gate of the switched cascode pulls charge out of the cascode chain, and the pfet mirror answers with a short burst of current into the clamped node. The narrow clamp stack lets that charge lift the node by 0.3 to 0.5 V.

Fix: the clamp devices are 2 um wide. D and GB then stay under 4.7 V at every corner and crossing, and the held gate-source voltage is 3.7 to 4.0 V (extracted core, ``signoff run`` and ``make crossings``).

Two-device latch clamp
----------------------

A clamp of two devices on GB kept GB near 3.1 V. The reselect after a blocked burst in dynamic off then gave 1.38 mV at tt and 2.07 mV at fast, against 0.98 mV and 1.54 mV with three devices (schematic).

Cause: GB starts lower and decays below MN1's threshold sooner, so during the burst G follows CS down and is left 0.34 V below CS when CS returns through its tie. The next set pulse has that much more to charge.

Fix: both clamps are the same three-device stack.

Hold-off offset on CS
---------------------

With 30 seeds the reselect after static off reached 3.55 mV (schematic).

Cause: the hold-off push and pull each carried a whole unit current of 1.9 uA, and the push went through the reset mirror, which runs in weak inversion at that current. Their difference of up to 165 nA left through the 1 Mohm CS tie.

Fix: the hold-off legs carry about 0.43 uA through a source resistor of four narrow bars, and the hold-off push has its own mirror, 8 um long, in strong inversion. The difference is within 19 nA over 12 seeds, and the worst glitch of 30 seeds is 1.39 mV (extracted core).

Short scan passed a missing pulse
---------------------------------

With the step limit of the short scan raised to 10 ns (a copy of the tt deck run by hand, schematic core), the transistor-level flip-flops miscounted. The first set pulse lasted 140 ns and the second never came, yet the bench printed errors = 0.

Cause: the measure of the second pulse failed, the expression that used it was skipped, and the error count was left as it was.

Fix: every pulse measure starts from an impossible value and a missing or wrong pulse counts as an error. The scan now guards each clock edge with breakpoints (next entry).

Breakpoint guards slowed the scans
----------------------------------

The short scan took 654 s of CPU at tt (``signoff sim``, schematic core) and the start-up bench 719 s (``signoff sim``, extracted core).

Cause: breakpoints every 0.25 ns across each whole clock burst made ngspice take far more time points than the flip-flops need, because it also shortens the step after every breakpoint. Without any guard the scan took 166 s at tt (a copy of the deck run by hand, schematic core), but at fast the flip-flops then miscounted in the CI run (extracted core): the second select and both deselect pulses never came.

Fix: the short scan places breakpoints every 0.25 ns only over the 2 ns after each clock edge, lets the step grow to 10 ns elsewhere, ends each clock burst one cycle after its event, and checks every set and reset pulse. In the CI run (``signoff run signoff/bhira_mux.toml``, extracted core) it takes 133, 145 and 144 s of CPU at tt, slow and fast, against 509 s at fast with the full guard (the CI deck run by hand). The start-up bench guards the edges of its one clock burst in the same way, takes long steps over the supply ramps and checks the reset pulse after each release. In the same run it takes 126 to 145 s. Both use the KLU solver.

Layout rules met while drawing the core
---------------------------------------

Magic's full rules and the kit's KLayout decks reported four kinds of error on drawings of the blocks.

- Every n-diffusion of the legs must lie within 15 um of a substrate tap. Two tap strips, under and over the leg transistors, were added, which made the legs block 2 um taller.
- The thick-oxide marker that each generated 5 V device carries left gaps under 0.7 um between neighbouring devices on the island, which KLayout's rule hvi.2a refuses. The devices are spaced so that the markers either touch or keep 0.7 um.
- Unrelated met3 must keep 1.34 um from a MIM capacitor (capm.11), so the CS port of the mirror block sits in its corner and the other ports keep clear of the plates.
- Diffusion and tap outside an HVI marker must keep 0.18 um from it (hvdifftap.23 of the kit's full KLayout runset, which the manufacturing deck of the sign-off DRC does not carry). The island's marker encloses its p-tap ring by 0.185 um, so the keeper's guard ring sits 0.365 um above that ring, and `make test` runs the runset's HVI rules on the drawn core.

A clamp stack drawn with shared diffusion could not tie each diode's gate to its own strip within the li spacing rules, so each stack is one generator call of three fingers without shared diffusion, wired in series.

The first drawing of the fifth reset pair failed LVS twice (``signoff run signoff/bhira_core.toml --only drc,lvs``). The VMID leg's cascode stayed at its old place over what had become a reset push leg, so the two feeds' met2 tracks overlapped and joined RPA to MVA; and the VSS via that XCCS's bottom plate reached on the legs' old east tap was moved with the tap, which left the plate on no net. The cascode now sits over its leg, a met3 strap joins the plate to the moved via, and the island, the tie and their joins are placed from the leg array's east edge, so the next change of leg count moves them together.

Scan line judged the element's ringing
--------------------------------------

The first 128-event scan line on the model (a copy of the deck run by hand at tt, with the tt fit) counted 31 errors. Selects and deselects came 1.4 us after an echo and showed 27 to 28 mV of glitch, and one run with 0.2 us gaps showed 350 mV.

Cause: after a burst the element's motional branch rings with its 0.7 us time constant, so the element had not settled to the bus level when the select edge came. A deselect right after an echo also caught the motional current that the closing switch leaves in the element's 16 pF. The glitch figure measured the ringing, not the switch.

Fix: each select and deselect comes 3 us after the last burst, as the glitch row has the bus idle. The block is 14 us, and the 16 blocks give 128 events in 226 us. The line then counts 0 errors, with glitches of 1.1 to 2.1 mV (model bench, tt).

Scan line lost its clock and its sequencer
------------------------------------------

Two faults of the first scan line deck on the model (run by hand at tt) stopped the switch from turning on at all. The select edges were written in seconds to five digits, so some edge pairs 1 ns apart fell on the same time and ngspice dropped them with a warning. And d_cosim reported no ports, because the include of the sequencer named its compiled model under $ROOT, which signoff expands in its own decks only.

Fix: every PWL time is written in ns to 1 ps, and the model bench writes a copy of the sequencer include with the project's path filled in and fails when the compiled sequencer is missing. With the clock running throughout, a 130 us line had taken 390 s at tt. The clock now runs only in bursts of 30 cycles around each select and deselect, the step may grow to 20 ns between bursts, and the whole 226 us line takes about 60 s at tt.

Small-signal spectrum missed the blocked burst
----------------------------------------------

The first off-isolation spectrum of the model was an AC analysis with the switch off. It gave 85 to 93 dB at 3.5 MHz (model bench, tt), against 69.8 dB that the isolation row measures on the extracted core with a 4 Vpp burst.

Cause: a blocked burst takes BUS up to 2 V below CS. With its gate held at CS, M2 then conducts between CS and BUS, so CS follows the negative half-waves and couples into the element through M1's drain capacitance. The AC analysis linearises about the idle point, where every channel is off, and sees none of it.

Fix: the spectrum is a transient of 8-cycle 4 Vpp bursts at each frequency, judged by peak-to-peak as in the isolation testbench. The model's channel conducts in either direction, so it reproduces the effect: 69.7 dB at 3.5 MHz against 69.8 dB from the extracted core at tt (model bench and CI run).

Off state in dynamic mode held GB longer than planned
-----------------------------------------------------

The review of the first cut (schematic) found GB below 1 V within about 100 us at 70 C after a dynamic deselect. The datasheet's plot run hold_off on the extracted core gave 1.0 to 1.3 V after 100 us and 0.9 to 1.2 V after 200 us, and only the fast corner fell below 1 V (after 105 us).

Cause: not traced. The extracted core differs from the schematic in the wiring and well capacitance of the island, which is the likely difference, but no run has separated it.

Fix: no circuit change, because the off state rests on G holding no charge, not on GB. G stayed within 15 uV of CS and a blocked burst lifted it at most 0.31 V, and the isolation rows hold at every corner. The README and the datasheet now give the extracted figures in place of the first cut's.

Peak-hold pfet was a vertical pnp
---------------------------------

With the kit's sky130_fd_pr__pnp_05v5_W0p68L0p68 added at the peak-hold pfet (emitter D, base G, collector VSS), the turn-on time at slow was 350.4 ns against 200 ns and the glitch 12.3 mV at slow and 9.9 mV at tt (design bench benches/design/bipolar.sp on the schematic, with npn devices on D, G, GB, XDCR and BUS as well). GB also went 0.7 V below CS at every set.

Cause: the pfet's p+ on D sits in an n-well on G over the p-substrate. D-G reached about 1 V at every set, so that junction carried most of the push and sent it to the substrate. The set pull dragged GB until its n+ to p-well junction conducted, which is the emitter of an npn whose collector is the deep n-well.

Fix: the peak-hold diode is an nfet_g5v0d10v5 in the island p-well (drain and gate on D, source on G), so every junction on it stays reverse biased. The set pull draws on CS instead of GB. MN3 (gate D) empties GB as soon as the push lifts D, and MN4 (gate GB) holds D at CS while the switch is off. The same design bench now gives 116.0 ns and 2.55 mV at slow, and the junction rows hold on the extracted core. The body effect of the nfet diode keeps G about 1.3 V under D, so the held gate-source voltage fell from about 3.7 V to about 3.1 V and the on-resistance rose by about 14 %.

Kicks at the pull edges
-----------------------

Pulling GB at set, or D at reset, took each node 0.7 V below CS within 1 to 2 ns (schematic).

Cause: at each edge the drain node of the pull leg charges up through the cascode from the pulled node, about 100 fC, faster than any island device can supply it. 50 to 100 fF more on GB and D did not help.

Fix: the set pull draws on CS, and the reset pull stays on the large G node.

Reset could not flip the latch with every pull on CS
----------------------------------------------------

With the reset pull also moved to CS, GB reached only 0.6 V above CS (schematic).

Cause: MN3, whose gate is D, was still on and held GB down.

Fix: the reset pull stays on G, and D follows G down through the diode.

Set stalled at slow
-------------------

With MN4 at L = 10 um holding D against the push, ton was 437 ns at slow. Two MN4 devices of L = 20 um in series put their middle node 0.73 V below CS when GB fell, and MN1 at L = 20 um let the reset pull drag G 0.58 V below CS (schematic).

Fix: MN4 is one device of L = 20 um, MN1 and MN3 are 1 um long.

Blocked bursts pumped the off element
-------------------------------------

Twenty blocked 8-cycle 4 Vpp bursts at 0.5 MHz left the off element about 1 V off the bus at fast, and the reselect glitch was 1045 mV (benches/glitch_history.sp on the previous schematic). At 0.5 MHz the off-isolation was 28.0 dB at fast.

Cause: CS followed the bus upward through the 0.5 us tie and forward-biased M1's body diode into the element on every positive half-wave, while M2 pulled CS back down on every negative one.

Fix: the tie ends in a limiter, an nfet_g5v0d10v5 in the substrate whose gate is XDCR, so the tie can lift CS only to about a threshold under the element. A tie of 2 or 3 Mohm still pumped the element by 330 and 104 mV at 0.5 MHz, and a 3.2 pF MIM on CS pumped 13 mV and made the select after a burst 64.5 mV, because the restore device could not move 3.5 pC in time. The limiter inside the island was rejected too, because its drain fell 0.66 V below CS on the burst edges of the on state. The limiter only lets current into CS, so the hold-off pull carries three source bars to the push's four and the net hold-off current always leaves the island. With the two balanced, one mismatch seed put the surplus into the island and the element rose 32 mV in 100 us.

Select right after a blocked burst
----------------------------------

A select 200 ns after a blocked 3.5 MHz burst found CS about 1.1 V below the element and gave 18.4 mV at slow (review of the drawn core, extracted core).

Cause: M2 conducts on each negative half-wave with its gate on CS, and only the slow tie brought CS back, so the channels opened onto a low CS and took the charge to lift it partly from the element.

Fix: a restore device, an island nfet from BUS to CS whose gate is D, conducts as soon as the set push lifts D and brings CS to the bus level from the bus before G reaches the channels' threshold.

The off element had no DC level
-------------------------------

After 20 ms of static off with the bus idle the element stood 280 mV under the bus at fast, 125 mV at tt and 70 C, 13.3 mV at tt and 6.0 mV at slow, and the reselect glitch was 284.5, 127.7, 13.7 and 6.3 mV. After 20 ms of dynamic off the element stood 24 to 33 mV above the bus and the reselect gave 24.5 to 33.1 mV (benches/off_drift.sp on the extracted core, ``signoff sim signoff/bhira_mux.toml off_drift`` at commit e633d8a). The drift was linear in time, so a long enough off missed the 20 mV glitch limit at every corner. The earlier off_drift row ran 2 ms of static off only, and passed at tt.

Cause: the tie limiter feeds CS only while CS sits a threshold under the element, so the island has no DC return at the bus level and the off element has no DC path but the switch. In static off the limiter holds CS 1.2 to 1.3 V under the element while the hold-off surplus leaves the island, and M1, with no gate drive and that voltage across it, leaks the element into CS (about 0.3 nA at fast). In dynamic off the island's own leakage cannot leave through the one-way tie, so CS and the element rise. A native-threshold limiter halved the static drift and made the history glitch worse (schematic).

Fix: an element keeper, nine res_xhigh_po bars from BUS to XDCR (3.98 Mohm at tt in the model bench's run of the keeper alone), gives the element the bus level in DC. It carries only M1's leakage and settles the element with a time constant of about 90 us. res_high_po would have needed 64 bars, four times the tie's area, so the keeper is a strip of nine bars across the top of the core, which adds 719 um2. A two-way tie with several pF on CS was rejected, because after a blocked burst it needs several pC of restore before the channels open. With the keeper the reselect after 20 ms of off is 1.30 to 1.60 mV at the corners and 1.31 mV at tt and 70 C, and the element stays within 1.1 mV of the bus (``make test`` at commit a13d385, extracted core). The keeper costs isolation: 46.5 to 49.2 dB at 0.5 MHz and 59.5 to 61.9 dB at 3.5 MHz, where the core without it gave at least 67.8 dB over 0.5 to 10 MHz (review of the repaired core), and the reselect after twenty blocked 0.5 MHz bursts at fast rose from 9.2 to 11.9 mV (glitch_history; ``signoff sim`` at fast at commit e633d8a against the same CI run). The off_drift bench now runs 20 ms of each off mode, and its rows off_drift, off_reselect and off_reselect_hot hold the drift and the reselect glitch at every corner and at tt and 70 C.

Keeper model voided a mismatch run
----------------------------------

One of the eight mismatch samples of the glitch row printed "5.48114e+179, 2 out of range for ^" in the body of a keeper bar, and signoff voided the run, although the same run then converged by gmin stepping and gave 1.667 mV (``make test`` at commit c2a431a).

Cause: the res_xhigh_po model computes its body resistance from the voltage across the bar. The plain Newton start of the operating point diverged through the 4 Mohm path, which is the element's only DC path, and the expression overflowed before ngspice fell back to gmin stepping.

Fix: both configurations that simulate the core pass ``noopiter`` to ngspice, so every operating point starts with gmin stepping. The nine glitch runs at tt then gave the same figures within 0.001 mV and no error.

The keeper model took a false branch
------------------------------------

One of 16 mismatch samples of the dynamic_off bench at ff, 70 C, high resistors, 1.98 V and 10.0 V started with the element at 111 V and returned there after the deselect, so the blocked burst read -2.1 dB (``signoff sim benches/crossings/bhira_mux_crossings.toml dynamic_off --samples 16``, sample 6, extracted core of commit 5c195f5). The latch itself held: G stayed within 0.1 mV of CS. In the CI run of commit f167d3a the startup bench at fast, with VHV ramped first over 100 us, gave 0.2495 V of gate-source voltage after the release, against 15 to 17 uV in every other case: during the VDD ramp the element had fallen from the bus to 0 V within 0.2 us and the island to 0.79 V under VSS.

Cause: in both runs the keeper's inner nodes stood at thousands of volts, -2584 V at the operating point of the first and up to 2615 V after a 500 ns step of the second. Past about 580 V across a res_xhigh_po bar the voltage term of the kit's model makes the bar's resistance negative, so a bar on that branch drives current up into the element. gmin stepping settled on that branch in the first run, and Newton jumped onto it within one long step in the second. The branch is stable, because the keeper's inner nodes keep their charge while the switch is on. Plain Newton and source stepping found the true operating point of the first run, and steps of at most 200 ns kept the second on the true branch.

Fix: the layout names the keeper's middle node RK4, as in the schematic, and the dynamic_off and startup benches stop when it passes 11 V, which a node between BUS and XDCR cannot reach with VHV at most 10 V, so a run on the false branch is void instead of giving a figure. Run on the second run's extraction with the 500 ns step, the startup bench stops there at 1313 V. The startup bench now takes steps of at most 200 ns over the ramps. Source stepping (``noopiter gminsteps=0``) was tried for every run and left out: on the same circuit it raised the droop at ff, 70 C, high resistors from 3.93 to 6.24 %, with 60 pA into G instead of 32 pA, and with gmin lowered to 1e-15 the same run gave 2.51 %, so source stepping leaves a gmin-sized conductance in the transient that gmin stepping does not. Plain Newton is what voided a run before (Keeper model voided a mismatch run). The other benches that hold the keeper do not watch RK4.

Model fit misread the drawn keeper
----------------------------------

With the kit's nine keeper bars alone subtracted from the core's pin currents, the model bench at tt found 389 fF of CS capacitance, against 777 fF for the core without a keeper, and stopped because that no longer covered the tie capacitor. At slow it refused the drawn keeper's transfer toward 20 MHz (model bench on the extracted core).

Cause: the drawn keeper carries wiring capacitance on its inner nets and beside BUS and XDCR that the bare bars lack. What it left in the pin currents, about 1.6 nS of reactive transfer at 0.5 MHz, was a fifth of the rest of the network's own transfer. At slow the drawn keeper's phase passes 90 degrees near 20 MHz, which the fit's sign check took for a reversed current.

Fix: the bench takes the keeper alone from the core's own netlist, with the capacitance of its inner nets, and the sign check looks at the lowest frequency only. The fitted parts then agree with the fit of the core without a keeper within 2 % at tt.

Model bench failed in a path with capitals
------------------------------------------

``make model`` counted 64 of 128 scan-line events as errors in a checkout whose path held a capital letter (review of the drawn core).

Cause: ngspice lowercases the text of a .model line, so the absolute d_cosim path of the sequencer named a file that did not exist, and the logic never loaded.

Fix: the model bench writes the path relative to the project root, from which its decks run. The own test tests/cosim_path.tcl runs the sequencer from a folder whose path holds capitals.


Gate drive stays near 3 V
-------------------------

The driver holds the switch at 3.05 V at tt with the bus idle, and its least gate-source voltage while a 4 Vpp burst passes is 2.93 V at tt, 2.91 V at slow and 3.00 V at fast (gate_drive row, ``signoff sim`` at commit 3112169, extracted core). The specification's driver gives about 4 V, which the row holds to 3.6 V.

Cause: the peak-hold nfet sits in the switch p-well with its body on CS. At a set, G is 3.1 V over CS, so the diode's body effect keeps G 0.9 to 1.2 V under D at the end of the pulse, and the clamp stack holds D 4.1 to 4.3 V over CS (schematic). The end of the set pulse also kicks D 0.13 to 0.25 V over its clamp level for a few ns, which uses up part of the island_gate row's 5.0 V. G cannot be raised without raising D, and every extra volt of gate drive brings more channel charge into the element at turn-on.

Three changes were tried, and each was left out:

1. Clamp devices at l = 2 um instead of 1 um, with a 0.1 pF capacitor on the set mirror's gate against the kick (schematic). The least drive rose to 3.39, 3.52 and 3.73 V at slow, tt and fast, but D reached 4.89, 4.92 and 5.05 V over CS, which breaks the island_gate row at fast.
2. A 0.2 pF capacitor on the set mirror's gate, one res_high_po_0p69 bar of R_S's size in series with the drive clamp, and a peak-hold diode four times wider (schematic). The least drive was 3.21, 3.27 and 3.37 V with D at most 4.78 V over the crossings, but the reselect glitch after 20 ms of static off rose from 1.47 to 1.85 mV at fast and turn-on at slow from 110 to 166 ns. The capacitor alone gave the same glitch rise, because it delays the set push behind the set pull. The wider diode alone raised the off drift at fast from 0.35 to 0.50 mV. The bar alone took D to 4.95 V at ss, 0 C and low resistance.
3. Clamp devices at l = 1.35 um and a 2 x 2 um MIM capacitor from HON to the hold-on leg, which lifts that leg's node as HON rises and removes the static half of the kick, drawn with DRC and LVS clean (extracted core, on top of commit 3112169). The least drive rose to 3.08, 3.14 and 3.28 V, with D at most 4.57 V at the corners and 4.74 V at ss, 0 C and low resistance. The reselect glitch after 20 ms of static off at fast rose from 1.60 to 1.89 mV. The capacitor alone left it at 1.60 mV, and the longer clamp alone gave 1.88 mV.

The first breaks a row, and the other two worsen the glitch after a long off or the off drift by more than a tenth, so the driver is unchanged. From the third change, the reselect glitch at fast grows by about 1.1 mV for each volt of drive, so a tenth of that glitch allows about 0.15 V more drive. Reaching 3.6 V at slow would also need D about 4.95 V over CS, and the lower resistors at ss and 0 C lift D another 0.15 to 0.2 V, past the island_gate row's 5.0 V. The gate_drive row stays listed in signoff/pending with its best figure.

A dynamic deselect at slow lost the off state
---------------------------------------------

After a dynamic deselect at the slow corner the latch fell back in 8 of 16 mismatch samples and at the nominal point: 3 us after the reset pulse GB was back at CS while D stood 0.68 to 1.03 V over CS, G then floated up to 0.56 to 0.80 V over CS within 2 ms, and an 8-cycle 4 Vpp burst at 3.5 MHz reached the element at 16.6 to 32.8 dB against the specification's 40 dB (benches/dynamic_off.sp, ``signoff sim signoff/bhira_mux.toml dynamic_off --corner slow`` at commit 34a4b09, extracted core). Every earlier mismatch run was at tt, where the latch holds, and no bench looked at the island after a dynamic deselect.

Cause: the four reset legs took the whole 40 ns pulse to pull G down at slow, and G was still 0.28 V over CS when it ended. GB can rise only once D, a threshold over G behind the peak-hold diode, has come down far enough to let go of MN3, so the pulse left GB 0.45 to 1.15 V and D 1.0 to 1.26 V over CS. MN3, on D, then raced MN4, on GB: where MN3 won it emptied GB, and MN1 and MN4 let go of G and D. In static mode the hold-off current keeps GB up, so only the dynamic mode failed.

Four changes were tried on hand-edited copies of that extraction, each with the nominal point and 16 samples at slow over the first 20 us:

1. MN3 at l = 2 um latched 14 of 17, and at l = 4 um it stalled the set.
2. MN4 at l = 10 um latched 11 of 17.
3. A peak-hold diode four times wider latched 8 of 17.
4. A device from D to G with its gate on GB stopped the set, because it tied D to G while MN1 held G at CS.

A three-cycle reset pulse latched all 17, but it changes the sequencer and the pulse of every bench.

Fix: a fifth reset push leg and a fifth reset pull leg, as the set has, drawn at the end of the reset group of the leg array. The core grows 4.2 um in width, to 10,944 um2. G is within 0.3 V of CS about 30 ns into the pulse at slow, the push then lifts GB to 2.6 V or more over CS in every sample, and MN4 takes D to CS. In the same runs on the new extraction all 17 latched, and the burst after 2 ms of off reached the element at 69.7 to 70.4 dB (``signoff sim`` at commit 5c195f5). The rows dynamic_off_isolation, at every corner, and dynamic_off_mismatch, 16 samples at slow, hold it: 66.4 dB at worst over the corners and 69.7 dB over the samples in the CI run at commit 8496026, and 66.3 dB over 16 samples at each of the five crossings (Design review, Crossings).
