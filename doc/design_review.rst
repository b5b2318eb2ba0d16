Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed. The first cut of the circuit was reviewed in turn. Each finding below gives its failing case, its severity, the fix that the design carries and the run that covers it. The figures of the two reviews of the plan are from the schematic of the first cut. All other figures are from the extracted core, run with ``signoff run signoff/bhira_mux.toml`` (rows) or ``signoff sim`` with the configuration and bench named (design benches and crossings), unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - The set current that charges the gate leaves the floating island through the drains, and half of it lands on the element before the channel conducts (22 to 43 mV). The reset current into the GB clamp adds 18 to 50 mV.
     - blocks glitch
     - Every push into the island is paired with a pull of the same leg count on the same pulse: set pushes D and pulls GB, reset pushes GB and pulls G. No hold capacitor on G. The switch is 24 um a device.
     - glitch row at every corner and in 8 mismatch samples (worst 2.13 mV, 0.015 pC an edge). A run with the set and reset pulls disconnected gave 112 mV and 2.5 pC at turn-on (tt), which shows the mechanism. The planted fault ``set_pull_unwired`` repeats it as a row check.
   * - R2
     - In dynamic mode the clamp discharged the gate after release, 10 to 25 % over 200 us at 70 C.
     - blocks droop
     - Peak-hold drive. The clamp holds D, and G charges from D through one pfet_g5v0d10v5 diode whose n-well is on G. After the pulse D falls back and the diode is reverse biased.
     - droop row at 70 C at every corner: 2.03 to 2.41 %, leakage into G about 23 to 31 pA.
   * - R3
     - The set pulse could not charge a 2.4 pF gate at slow, the turn-on time was measured against the end of the pulse, and MN1 fought the set.
     - blocks ton
     - Gate about 0.1 pF. ton is measured to 90 % of the Vgs held 5 us later in static mode. The set pulse pulls GB down while it pushes D, so MN1 is off before G rises.
     - ton row at slow: 101.2 ns. Latch design bench at tt, slow and fast: reselect one cycle after a reset, deselect after 300 us static on, reselect after 10 us; every case flipped (flip_errors 0).
   * - R4
     - The cascode set the current through R_S, so the pulse current spread 2.8 to 3.3 times, GB reached 5.6 to 5.8 V at slow and G reached the clamp at fast.
     - risks vgs
     - Each pulse leg is a copy of the reference's unit leg, an nfet_01v8 with its own res_high_po R_S at NBIAS, enabled through its 5 V cascode. Three stacked cascodes and a pfet output cascode keep every current-carrying 5 V device near 3 V.
     - vgs row prints the G-CS, GB-CS and D-CS peaks (fast: 4.69, 5.33 and 5.39 V). Push and pull design bench: set push 7.70, 9.28 and 11.89 uA at slow, tt and fast, pull within 2 % of push, about 4 % change over the VDD range at tt.
   * - R5
     - The switch was ten times wider than 400 ohm needs, which multiplied every injected charge.
     - degrades margin
     - M1 and M2 are 24 um at L = 0.5 um in 4 fingers each.
     - ron row at every corner in static mode, dynamic mode and 200 us after a dynamic select: 147.6 to 166.3 ohm. core_ron on the extracted core is later work, with the layout.
   * - R6
     - A hold current that ran 2048 cycles after a set charged the element in dynamic mode.
     - risks glitch
     - No settle counter. HON runs only while on in static mode and HOFF only while off in static mode, and both drop the cycle before an opposite pulse.
     - rtl row (sequencer testbench in Icarus and Verilator asserts the hold rules). glitch row runs a dynamic select, a deselect 5 us later and a reselect 40 us after.
   * - R7
     - A reselect during a long reset took 260 to 290 ns, RST_N held low left an on switch on, and a reset pulse issued before VHV was up was lost.
     - risks ton
     - RST lasts 2 cycles, RST is high while RST_N is low and pulses again after RST_N rises. RST_N must stay low until both supplies have been in range for 20 us.
     - rtl row (reselect after 1 to 6 cycles low, RST_N during SET and during static on). startup row with 1 us and 100 us ramps, VDD first and VHV first, and the own row powerup_off.
   * - R8
     - A 2048-cycle settle made the long scan outlast CI.
     - risks scan rows
     - No settle counter. scan runs the transistor-level sequencer, scan_long the synthesised netlist through d_cosim into kit output buffers.
     - scan prints 43.5 to 43.9 s of CPU time at every corner, scan_long 24.4 s at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - CS floats while the switch is off, so the next select takes the charge to lift CS from the element (up to 19 mV estimated).
     - risks glitch
     - CS is tied to BUS by 1 Mohm of res_high_po and carries 0.5 pF of MIM to VSS, so a blocked burst cannot pump it through M1's body diode. The p-well to deep n-well junction is in the netlist as its capacitance.
     - glitch row also reselects after 100 us of static off (0.85 mV at tt) and after a blocked burst (0.96 mV at tt). Without the tie the element moved 109 mV over 100 us of static off.
   * - S2
     - A 6-cycle set pulse ends before the gate is charged at slow, and dynamic mode keeps the low gate voltage.
     - risks ron
     - SET lasts 9 cycles (180 ns). G reaches its held level about 40 ns into the pulse at tt.
     - ron row runs static mode, dynamic mode and dynamic mode 200 us after the select. Latch bench: first select gives 4.30 V at slow.
   * - S3
     - RST_N released 1 us after VHV, while the bias settles, leaves a deselected switch on in dynamic mode.
     - risks scan
     - RST_N must stay low until VDD and VHV have both been in range for 20 us, as the README states. The reference runs on VDD and settles within 0.16 us of both supplies being up.
     - own row powerup_off: every power-up starts with the latch on in dynamic mode, and the gate ends at most 40 uV after the release at every corner.
   * - S4
     - The crossings of passives against transistors were missing, and at ss, 0 C with low resistors the held Vgs could pass 5.0 V.
     - risks vgs
     - None needed. The window holds at every crossing.
     - ``make crossings`` (outside CI): vgs max 4.72 V at ss, 0 C, low resistors, 4.74 V at ss, 70 C, 4.62 V at ff, 70 C with low supplies, 4.38 V at ff, 70 C with high resistors, 4.33 V at ff, 0 C with low supplies.

Review of the first cut
-----------------------

The first cut, a schematic that met every row at tt, slow and fast, was reviewed by reading its netlists and benches and by running further cases on copies of it. The findings and their fixes are below. Figures after the fix come from the extracted core unless a row says otherwise, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R9
     - The planted R_S bypass in the set push legs was registered against the glitch row, which it moved only from 1.0 to 4.2 mV, while it drove the switch gate to 5.92 V at tt.
     - fault misregistered
     - ``bypass_push_rs`` is registered against the vgs row. Because the core is now simulated from its layout, the patch shorts R_S in the layout script and in the schematic alike.
     - Fault run of ``signoff run signoff/bhira_mux.toml``. With the patch, the gate reaches 5.09 V at tt and 5.28 V at fast (``signoff sim`` on a patched copy, extracted core).
   * - R10
     - MN1's gate GB reached 5.16 to 5.33 V above CS at the end of each reset pulse and the drive node D reached 5.4 V. The peak-hold pfet saw up to 4.84 V from G to D.
     - risks oxide
     - The cause is the charge that the switched cascode gates inject at the end of each pulse, which the pfet mirror delivers into a soft clamp. The clamp devices are 2 um wide instead of 0.75 um, so the same charge lifts D and GB far less. Both clamps keep three devices, because a two-device GB clamp let the gate drift below CS after a blocked burst (see Design failures, section Two-device latch clamp).
     - Own row ``island_gate`` (vgs.island_v, at most 5.0 V) at every corner, and ``make crossings``.
   * - R11
     - In static off the hold-off push and pull differed by a few percent between seeds, the difference flowed through the 1 Mohm CS tie, and the next select shared a CS offset of 64 to 208 mV onto the element. With 30 seeds the glitch reached 3.55 mV.
     - degrades glitch margin
     - The hold-off legs carry a source resistor of four narrow bars, eight times the unit's, so the hold-off current is about 0.43 uA instead of 1.9 uA. The hold-off push has its own long pfet mirror (w=1, l=8), which runs in strong inversion where its offset is small. With 12 seeds of the pushpull design bench the push and pull differ by at most 19 nA, against 165 nA before.
     - ``make mismatch``: 30 seeds of glitch at tt give 1.31 mV mean, 0.04 mV sigma and 1.39 mV worst. The 8-seed row ``glitch_mismatch`` runs in CI.
   * - R12
     - The README gave 43.9 s and 24.4 s of CPU for the two scans while the CI run printed 505 to 541 s and 81 s, and ``make sim`` defaulted to the 9-minute scan.
     - wrong figure
     - The short scan places its 0.25 ns breakpoints only over the 2 ns after each clock edge instead of across each whole burst, lets the step grow to 10 ns elsewhere, and checks the length of every set and reset pulse, so a miscount fails the row. The start-up bench guards its clock edges in the same way, takes long steps over the supply ramps and checks the reset pulse after each release. Both benches use the KLU solver. ``make sim`` runs the glitch bench by default. Every CPU figure in the README is taken from the run it names.
     - ``scan.cpu_s`` printed in every CI run. The start-up bench checks the reset pulse after every release.
   * - R13
     - In dynamic off GB decays to 0.74 to 0.88 V within about 100 us at 70 C, so the off state rests on G holding no charge.
     - note
     - None in the circuit. The README says how each state is held in each mode, and the datasheet will repeat it.
     - README, section Operation.

Review of the repaired core
---------------------------

The repaired core was reviewed on its extraction, with offs of 20 ms in both modes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R22
     - After 20 ms of off the element sat 280 mV (static, fast) or 33 mV (dynamic, tt) from the bus, and the reselect showed it.
     - breaks glitch
     - Element keeper, 4 Mohm res_xhigh_po from BUS to XDCR.
     - Rows off_drift, off_reselect, off_reselect_hot.
   * - R23
     - Least gate drive 2.91 to 3.00 V, where the specification gives about 4 V.
     - costs margin
     - None: a higher D clamp raises the reselect glitch after long off (Design failures, Gate drive stays near 3 V).
     - Row gate_drive, unmet.
   * - R25
     - README and datasheet gave tables, plots and figures of an earlier circuit.
     - wrong statements
     - Tables, plots and hand figures from the final CI run, mismatch and crossings from their runs on the landed circuit.
     - ``make datasheet``
   * - R26
     - After a dynamic deselect at slow, MN3 emptied GB in 8 of 16 mismatch samples; a burst 2 ms later passed at 16.6 dB.
     - breaks isolation
     - Five reset legs each way.
     - Rows dynamic_off_isolation, dynamic_off_mismatch.

Crossings
---------

``make crossings`` runs the row benches outside CI on the extracted core and the extracted bias at five crossings of the specification's ranges: ss at 70 C, ff at 0 C and at 70 C with low supplies (1.62 V, 9.0 V), ss at 0 C with low resistors, and ff at 70 C with high resistors. Every row held but gate_drive, which is unmet at the corners as well (R23), so no crossing needed a row of its own. The figures are from the run at commit f88a236, but for the startup bench, whose steps over the ramps were shortened after it and which was run again at commit aa7dae5. The landed core differs from that of f88a236 only by the label square on the keeper's middle node. The dynamic_off bench also ran 16 mismatch samples at each crossing (``signoff sim benches/crossings/bhira_mux_crossings.toml dynamic_off --samples 16``, same commit): every sample that ran latched off, with GB at least 1.84 V over CS 3 us after the deselect and at least 66.3 dB of isolation, and one sample at ff, 70 C, high resistors stopped on a false operating point of the keeper (Design failures, The keeper model took a false branch).

.. list-table::
   :header-rows: 1

   * - bench
     - worst at the crossings
     - where
   * - ron
     - 230.0 ohm
     - ss, 70 C
   * - glitch
     - 1.83 mV
     - ff, 70 C, low supplies
   * - isolation
     - 59.5 dB
     - ff, 70 C, low supplies
   * - vgs
     - 3.29 V
     - ss, 0 C, low resistors
   * - gate drive (vgs.drive_min_v), unmet
     - 2.82 V
     - ff, 70 C, high resistors
   * - island gates (vgs.island_v)
     - 4.60 V
     - ss, 0 C, low resistors
   * - island junction forward bias (vgs.junction_fwd_v)
     - 0.20 V
     - ff, 70 C, high resistors
   * - island n+ node below CS (vgs.below_cs_v)
     - 0.20 V
     - ff, 70 C, high resistors
   * - droop (70 C)
     - 3.93 %
     - ff, 70 C, high resistors
   * - startup
     - 0.26 us
     - ss, 70 C
   * - gate after power-up (startup.vgs_after_release_v)
     - 0.019 mV
     - ss, 70 C
   * - isolation after 2 ms of dynamic off (dynamic_off.iso_db)
     - 66.4 dB
     - ff, 70 C, low supplies
   * - the same, 16 mismatch samples at each crossing
     - 66.3 dB
     - ff, 70 C, low supplies

Design benches
--------------

Clamp and gate diode (clamp_iv, forced currents, ``signoff sim signoff/bhira_mux.toml clamp_iv --corner tt,slow,fast``)

.. list-table::
   :header-rows: 1

   * - current
     - clamp, slow (V)
     - clamp, fast (V)
     - diode, slow (V)
     - diode, fast (V)
   * - 0.1 uA
     - 3.25
     - 2.56
     - 0.69
     - 0.52
   * - 1 uA
     - 3.67
     - 3.09
     - 0.88
     - 0.65
   * - 3 uA
     - 3.94
     - 3.42
     - 0.96
     - 0.79
   * - 10 uA
     - 4.41
     - 3.99
     - 1.02
     - 0.89
   * - 20 uA
     - 4.84
     - 4.50
     - 1.04
     - 0.93

The clamp is three diode-connected nfet_g5v0d10v5 devices, 2 um wide, with their bodies on CS, so the upper devices see body bias. The bench mirrors its pulse legs with ideal current-controlled sources, so it serves only to choose the stack, and it simulates the clamp's schematic.

Push and pull currents (pushpull, uA, schematic of the driver, ``signoff sim signoff/bhira_mux.toml pushpull --corner tt,slow,fast``)

.. list-table::
   :header-rows: 1

   * - corner
     - set push
     - set pull
     - reset push
     - reset pull
     - hold on
     - hold off push
     - hold off pull
   * - tt
     - 9.28
     - 9.39
     - 9.29
     - 9.39
     - 1.89
     - 0.431
     - 0.428
   * - slow
     - 7.70
     - 7.85
     - 7.71
     - 7.85
     - 1.58
     - 0.364
     - 0.362
   * - fast
     - 11.89
     - 12.02
     - 11.91
     - 12.02
     - 2.43
     - 0.545
     - 0.546

The hold-off pull is within 0.8 % of the hold-off push at every corner. With 12 mismatch seeds at tt (``--samples 12``) the two differ by at most 19 nA.

The reset columns are from the run at commit f88a236, with five legs each way. The other columns are from the run of the first cut, whose set pull drew on GB and whose hold-off pull had four bars like its push. The bench still reads the set pull at GB and so prints none for today's driver, whose set pull draws on CS, and it prints the hold-off pull 1.24 times the push, as its three bars give.

Planted faults
--------------

``bypass_push_rs`` shorts R_S in the five set push legs, in the layout and the schematic. It is caught by the vgs row: the gate reaches 5.09 V at tt and 5.28 V at fast. ``set_pull_on_hon`` takes the set pull cascode's gate from the HON track, and the glitch row catches it with 31.3 mV at tt and 26.9 mV at slow. ``lost_idle_cycle`` is caught by the rtl row. ``pwell_tap_off_cs`` leaves the island's p-well tap off CS in the layout script and is caught by the LVS check of the drawn core. Each figure comes from ``signoff sim`` on a patched copy with the layout redrawn.

``switch_sizing`` types each half of the pass pair as w=6 nf=4, the finger width in place of the 24 um total, and draws the row to match (w 1.5 nf 8), so LVS still matches. The ron row catches it with 763.9 ohm at tt, and the model bench's fitted on-resistance moves from 165.4 to 681.7 ohm at tt. Both figures come from ``signoff sim`` at tt on a patched copy with the layout redrawn. The fault is registered against the ron row, and only the ron figure is repeated by CI.
