Design failures
===============

Each entry gives the failing case, its cause and the fix. Figures come from schematic runs of ``signoff sim`` at the corner named.

Bias mirror on VHV lost a third of its current
----------------------------------------------

The first bias reference ran its PMOS mirror from VHV with pfet_g5v0d10v5 devices and an nfet_g5v0d10v5 cascode. At tt the diode leg carried 3.5 uA, but the beta-multiplier devices saw 14 uA and 2.4 uA, and the VHV current was 43 uA instead of about 7 uA.

Cause: the kit's 5 V device models carry strong impact ionization. At 6 to 7 V drain-source and a few microamperes, 30 to 50 % of the channel current flows to the body, so the mirror output delivered more than it drew and the cascode delivered less.

Fix: the reference runs from VDD with 1.8 V devices only (cells/bhira_bias.spice). The unit leg then carries 1.9 uA at tt, 1.6 uA at slow and 2.4 uA at fast, and the pulse legs of the driver copy it. Any 5 V device that carries current at several volts must be balanced against its partner or have its body current counted.
