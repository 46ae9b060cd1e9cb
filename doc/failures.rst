Failed design attempts
======================

Each note gives the attempt, what the run showed, its cause and the fix. Runs named "scratch" were ngspice decks outside the project, built from the same kit models and the same device sizes; they are not kept.

Core supply rejection
---------------------

The supply row (3%) is not met, and it stays in signoff/pending.

Attempt 1, the first cut (K = 4, M1 and M2 at 4 um, M3 and M4 at 2 um). The psr bench at every corner gave 8.27% at tt, 10.23% at slow and 6.91% at fast (``signoff sim signoff/krevo.toml psr``, schematic). A scratch run of the core alone gave 7.4% at tt. The cause is the NMOS M2 pair, whose drain sits at vdd less the VSG of M4, so it takes the whole supply step. In this kit the lv NMOS has a relative output conductance of 0.30/V at 4 um in weak inversion, and still 0.12/V at 40 um (scratch, one device at VGS 0.25 V). Every four-transistor beta multiplier has one non-diode NMOS that sees the supply, so the choice of which branch holds the diode does not help.

Attempt 2, longer NMOS pair. Scratch runs of the core alone at tt gave 6.1% with M1 and M2 at 8 um and 5.2% at 16 um, against 7.4% at 4 um. The 16 um pair needs 120 um wide units and puts about 0.5 nF on vng, which would cost the wake-up row several microseconds.

Attempt 3, larger K. Scratch runs of the core alone gave 4.5% with K = 8 at 8 um and 3.1% with K = 16 at 16 um. Neither reaches the core's share of the budget, and both depart from the planned K = 4 and its resistor range.

What remains is a cascoded or regulated core, which the specification excludes, so the row is reported as not met with its best figure.

Wide single fingers
-------------------

The first generator had a 40 um, single-finger PMOS cascode carrying 40 uA, and the copies under it ran in triode at 8.7 uA instead of 10.9 uA (scratch, tt). A scratch check of the kit's models showed the current per micron changing with finger width: at equal bias a 20 um NMOS finger carried 50% more per micron than a 1 um finger, and a 20 um PMOS finger 30% less. The gm/Id tables are swept at W = 1 um, so every sized device now uses fingers of about 1 um (ng = W/1 um), and the copies, outputs and diodes share one finger width.

vcp and the source headroom
---------------------------

With the vcp diode at 3 um, vcp sat at 0.45 V and the source mirror devices had 0.22 V across them, at the edge of saturation (scratch, tt). The diode was narrowed to its gm/Id 4.3 size (2.25 um), which puts vcp near 0.37 V and leaves the source mirror devices about 0.3 V.

Power-down leakage
------------------

The first cut drew 0.62 uA in power-down at ff, 1.32 V and 85 C (scratch, against 0.5 uA). The M2 pair leaked 0.1 uA a unit from the clamped vpg through the trim array, because its low threshold at 4 um leaves it in weak conduction with its gate at vss, and the M1 copy that pulls vcp leaked another 0.12 uA. An NMOS foot under the trim array (MF) and one under the vcp pull (MNPF) now open in power-down, and the injector was lengthened to 1 um. The powerdown bench reads 0.153 uA at fast.

Trim switch resistance
----------------------

With 100 um switches the step from code 15 to 16 was 1.70% at tt (scratch), at the limit, because the MSB transition adds three switch resistances to one Ru. The switches are now 200 um, and the switch bench reads at most 0.058 Ru at every corner.

Cascode generator zero-current state
------------------------------------

The planned generator pulled vcp with a vbn device. Released from a clamped power-down at tt, the core ran (vng 0.30 V) but vbn stayed at 0 V, vcp at 1.15 V and every output at 0.5 nA 10 us later (scratch). The copies' cascodes need vcp, and vcp needed vbn. vcp is now pulled by an M1 copy on vng, which the core alone starts.

Bench slips
-----------

ngspice reads a space-separated list such as ``-9.7e-6 -9.7e-6`` as a subtraction, so the wakeup bench first summed four negative sink currents and printed a final error of 290%. Each value in a compose or wrdata list is now in parentheses. The startup bench first lost its saved device currents at the reset between its two ramps, and now saves them again. The first trim array named a base segment and the LSB unit alike (R0_0), which ngspice refused. The segments are now RB and RU.
