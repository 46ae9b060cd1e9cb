Failed design attempts
======================

Each note gives the attempt, what the run showed, its cause and the fix. Runs named "scratch" were ngspice decks outside the project, built from the same kit models and the same device sizes; they are not kept.

Core supply rejection
---------------------

The NMOS-pair core of the first cut missed the supply row (3%) in three recorded attempts. The core was then rebuilt with a PMOS pair, and the row is met on the extracted macro (2.05% at tt, 2.50% at slow and 2.08% at fast, ``signoff run signoff/krevo.toml``, 2026-12-25). The design aim of 2.4% at every corner is missed at slow by 0.1%, and no further attempt was made in this release.

Attempt 1, the first cut (K = 4, M1 and M2 at 4 um, M3 and M4 at 2 um). The psr bench at every corner gave 8.27% at tt, 10.23% at slow and 6.91% at fast (``signoff sim signoff/krevo.toml psr``, schematic). A scratch run of the core alone gave 7.4% at tt. The cause is the NMOS M2 pair, whose drain sits at vdd less the VSG of M4, so it takes the whole supply step. In this kit the lv NMOS has a relative output conductance of 0.30/V at 4 um in weak inversion, and still 0.12/V at 40 um (scratch, one device at VGS 0.25 V).

Attempt 2, longer NMOS pair. Scratch runs of the core alone at tt gave 6.1% with M1 and M2 at 8 um and 5.2% at 16 um, against 7.4% at 4 um. The 16 um pair needs 120 um wide units and puts about 0.5 nF on vng, which would cost the wake-up row several microseconds. This was a scratch run of part of the circuit, not a psr run on the whole macro.

Attempt 3, larger K. Scratch runs of the core alone gave 4.5% with K = 8 at 8 um and 3.1% with K = 16 at 16 um. Like attempt 2, these were scratch runs of the core alone.

Attempt 4, PMOS pair with the outputs copied from vpg. The pair became PMOS (MP1 one 60 um unit, MP2 sixteen, L = 2 um, in weak inversion) over an NMOS mirror of 4/16 um, with the trim array between vdd and MP2's source. The psr bench gave 3.23% at tt, 3.75% at slow and 3.25% at fast. Scratch core runs had predicted 1.3%, and a probe of each device showed why: MP2's current moved 1.0%, MP1's 2.3%. MN3 takes the supply step on its drain, so the branch of the diode MP1 carries MN3's whole drain-step error, and every copy on vpg carries it too, while the degenerated branch carries only (dN + dP)/ln(K M).

Attempt 5, outputs copied from vng. A cascoded MN4 copy (MNK) now feeds a PMOS diode (vpd) whose copies feed the vbn diode, so the outputs follow the degenerated branch. The psr bench gave 3.73%, 4.25% and 3.78%, worse than attempt 4. MNK sat at 0.3 V under its cascode, at the edge of saturation for a device at gm/Id 5 (VDsat near 0.4 V), so the 8 mV that vcn moves over the supply moved MNK by 2.4%.

Attempt 6, NMOS mirror at 8/16 um. A wider mirror lowers VDsat, and the psr bench gave 2.50%, 3.26% and 2.30%, still over at slow. At slow and code 31 the core current moved 1.84%, MNK 2.84% and the outputs 3.06%.

Fix. The NMOS mirror stays at 8.7/16 um (gm/Id 6), MNK's cascode is widened to gm/Id 20 so that MNK has about 0.39 V, and the trim switches are doubled to 400 um, which cut the code-31 share. A 12/24 um mirror reached 2.04%, 2.48% and 2.02%, but its 9.7 pF on vng slowed the wake-up to 1.02 us at slow, so the 16 um mirror was kept. The psr bench now gives 2.05% at tt, 2.43% at slow and 1.99% at fast.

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

With 100 um switches the step from code 15 to 16 was 1.70% at tt (scratch), at the limit, because the MSB transition adds three switch resistances to one Ru. The switches became 200 um. Once the array moved to vdd with PMOS switches, 200 um gave 0.139 Ru at slow (``signoff sim signoff/krevo.toml switch --corner slow``), because the unit falls to 88 Ohm at -40 C. The PMOS switches are now 400 um, at 0.070 Ru with 2 um fingers and 0.072 Ru with the 10 um fingers drawn now.

Floating level-shifter latches
------------------------------

With the level shifters' foot open in power-down, their latch nodes floated, and the bias bench at code 31 stopped at the release with "timestep too small" in the array (scratch, tt). Both latch nodes are now held at vdd in power-down, which also opens every switch.

Cascode generator zero-current state
------------------------------------

The planned generator pulled vcp with a vbn device. Released from a clamped power-down at tt, the core ran (vng 0.30 V) but vbn stayed at 0 V, vcp at 1.15 V and every output at 0.5 nA 10 us later (scratch). The copies' cascodes need vcp, and vcp needed vbn. vcp is now pulled by an M1 copy on vng, which the core alone starts.

Extracted core in power-down
----------------------------

Once the core was drawn, the psr and wakeup benches stopped at slow a few nanoseconds into power-down with "timestep too small" on an output ammeter (``signoff sim signoff/krevo.toml psr --corner slow`` and ``wakeup --corner slow``, extracted leaves). Swapping each extracted leaf for its schematic in turn (scratch) pointed at the core, and within it at MP2: Magic extracts its 160 fingers one by one, half with drain and source swapped, and with the swapped ones off and their drain at vdd, ngspice could not meet its 1 pA current tolerance on the supply branch. 160 such kit devices alone, with gate and source held through 10 kOhm, fail the same way, while 10 do not, and neither does the schematic's single 160-finger instance. The configurations now set ``abstol=1e-11`` (10 pA), which is far below every figure judged.

Trim array and the top floorplan
--------------------------------

The top layout first found its leaves' pins by the first label of each name, and the trim array also labelled its vdd tap riser on Metal3 inside the cell, so the top would have joined vdd there. The array now labels only its switch taps inside (for the switch bench), and the top reads each pin's metal and edge from the label it finds.

Run time of the extracted macro
-------------------------------

The first run of ``signoff run signoff/krevo.toml`` on the extracted macro took 19 minutes of its spec check on eight cores, too long for CI. The wakeup bench alone took 15 minutes a corner: ``tran 1n`` capped the step at 1 ns and reltol 1e-4 held it there. A scratch run of one code at tt gave 746.7 ns at that setting and 745.9 ns with a 10 ns cap, the default reltol and the waveform read on a 1 ns grid (``linearize``), in 26 s instead of 8 minutes, so the bench now runs that way. The benches that read settled currents (bias, psr, match and the trim and accuracy sessions) now take an operating point, or a DC sweep of the supply in psr, in place of a transient, and give the same figures (psr at tt on the schematic: 2.054% both ways). The trim array's switches went from 200 fingers of 2 um to 40 of 10 um, which cut 800 devices from the extracted netlist and moved the MSB switch from 0.070 to 0.072 Ru at slow, and KLU replaced the default solver.

While the startup bench's 1 ms ramp ran at a 5 us maximum step, one slow sample stopped with "timestep too small" at 0.40 ms in the kit buffer that drives pd_n, at about 0.43 V of supply. The ramp is back at a 1 us step. With the planted start-up fault, the same sample then stopped at 0.38 ms, so the faulted copy gave no value and the fault was not caught. A scratch rerun of that sample passed with reltol 1e-4, with a 0.5 us step, and with KLU, which the configurations now use.

Finger widths off the drawing grid
----------------------------------

To give every copy on vng one finger width, MN3 and MN4 first went to 8 fingers of 8.7 um, which is 1.0875 um a finger. The casgen layout stopped with "fingers of 1.0875 um, off the 5 nm grid" (``make layout``). They now have 6 fingers of 1.45 um, and MNK 3 of the same width. The size script also rounded a scaled copy to the 0.05 um grain of a sized device, so a quarter of 8.7 um came out as 2.15 um, a 1.1% ratio error (tests/sizing.test). Scaled copies now keep the exact multiple on the 5 nm grid.

MP1's 32 fingers of 63.4 um were off the grid as well (1.98125 um). The core layout uses 10 fingers of 6.34 um for MP1 and 160 for MP2, the finger width of the generator's MPB.

Bench slips
-----------

ngspice reads a space-separated list such as ``-9.7e-6 -9.7e-6`` as a subtraction, so the wakeup bench first summed four negative sink currents and printed a final error of 290%. Each value in a compose or wrdata list is now in parentheses. The startup bench first lost its saved device currents at the reset between its two ramps, and now saves them again. The first trim array named a base segment and the LSB unit alike (R0_0), which ngspice refused. The segments are now RB and RU. When the output ammeters moved into the fixture, the psr deck's measures kept the old names (i(v.xtb.visink0)), so every psr run at slow gave no value (``signoff sim signoff/krevo.toml psr --corner slow``). They now read i(v.xtb.xfix.visink0), and the deck sweeps the supply at DC. The wakeup bench's ready margin first started its running minimum at 1 ns, so every code printed ready_margin_ns = 1 on the first schematic run (``signoff sim signoff/krevo.toml wakeup --corner tt --schematic``). It now starts at 1e9 ns. The trim array's unit test still expected dummies and switches at vss from before the array moved to vdd, and failed until its expectations followed the schematic. The crossing runner first opened each run as a pipe for reading with its output sent to a log, which Tcl refuses ("standard output was redirected"), so ``make crossings`` stopped at its first run. It now reads each run's output and copies it into the log.

The controller in the wake-up bench
-----------------------------------

The wakeup bench first ran each code after ``alterparam`` and ``reset``, as before, with the controller in Icarus through d_cosim. ngspice printed "This VVP simulation has already run and can not be reused" and the controller's ports came up empty, so no run gave a value (``signoff sim signoff/krevo.toml wakeup --corner tt --schematic``). Icarus runs once for each ngspice process, so the bench now holds the three wake-ups of codes 0, 31 and 16 in one 18 us transient, each in a window of its own. With a 32 MHz analog clock of 200 ps edges that transient took over 8 minutes at slow on the extracted macro, against 71 s for the three runs before. The reference is now a digital oscillator, which the controller reads in the digital domain alone, and the same run takes 84 s (877.5 ns at slow).

In the top's own configuration the same deck then stopped at slow with "time reversal in Icarus Shim VPI" (``signoff run signoff/krevo_bias.toml``). ngspice had taken back a rejected step by 2 to 5 ns after Icarus had already advanced, and the shim reports any step back longer than one tick of the design's time precision, 1 ps then. The controller has no delays of its own, and the transient never steps more than 10 ns, so the controller now carries no timescale and is compiled for d_cosim with a 10 ns precision. The run at slow then gave 878.5 ns with no such message.

The first windows loaded codes 0 and 31 in power-down. At tt on the extracted macro, ngspice's step fell below 1 ps once trim4 fell, and the transient ran for over 9 minutes before it was stopped (``signoff sim signoff/krevo.toml wakeup --corner tt``). A scratch copy of that deck without the load ran the same 0.5 us in 10 s. The level shifters' shared foot floats in power-down, which is the likely cause. The bench now starts at the reset code 16 and loads each next code while the macro is still enabled, after the window's final values are read, and the run at tt takes under 2 minutes (819.5 ns).

Level-shifter foot in power-down
--------------------------------

The wakeup bench did not finish within 30 minutes on the extracted macro at ss MOS with rsil and cap bcs (``make crossings``, 2026-12-25), where the slow corner took under 4 minutes, and a wake from a power-down entered at code 0 at slow, with pd_n from a kit buffer, did not finish either. The trim array's level shifters share one NMOS foot, which opens in power-down, and nothing then held the foot node. A scratch copy of the ss_bcs deck had not finished its first microsecond when it was stopped, while the same deck with the foot pulled to vdd ran its 18 us in 74 s and settled in 764.5 ns. The foot now has a small PMOS (MLFP, 0.3/0.13 um) that holds it at vdd whenever the foot is open. The wakeup bench again loads codes 0 and 31 in power-down, as it did before its workaround, and gives 758.5 ns at tt and 829.5 ns at slow in 82 s and 145 s (``signoff sim signoff/krevo.toml wakeup --corner tt`` and ``--corner slow``, 2026-12-26).

KLU on the extracted macro
--------------------------

Once the standby mode was drawn, the wakeup bench on the extracted macro at tt took about 25,000 Newton iterations for its first 2 us with the KLU solver that the configurations set, against about 1,900 before the change, and did not finish in 30 minutes. The same deck with ``.option sparse`` ran in 62 s. The long transients (wakeup, standby, and the model bench's wake-up and standby transients) now select the sparse solver in the deck.

Generator release from standby
------------------------------

The first standby kept only the core running, with the whole generator clamped as in deep power-down. A scratch probe of the schematic at code 0 then woke in 394 ns at tt, 402 ns at slow and 376 ns at fast. At the release, MNK's and MNP's drains came up from their clamps and kicked vng by about 10 mV through their gate capacitance, and the core's recovery left a 1.3% overshoot that set the settle time. MNK, MNP and MPB now stay on in standby: MPB is halved and feeds its own cascode diode (vcnk) that only MNK's cascode uses, and MNPF, the vcp pull's foot, opens only in deep power-down. The bank's cascode diode gets a copy of its own on vpd (MPE into MNW), which is clamped with the bank. A scratch probe put the kick on vng at about 0.1 mV, and the standby wake on the extracted macro is 261.5 ns at tt, 256.5 ns at slow and 262.5 ns at fast, with 34.4 uA of standby current at tt (``signoff sim signoff/krevo.toml standby --corner C``, 2026-12-26).

Output leakage in standby
-------------------------

The first standby left the bank exactly as in deep power-down, and the standby_outputs_off row read 14.0 nA at fast against 10 nA (``signoff sim signoff/krevo.toml standby_start --corner fast``, 2026-12-25), with 0.55 nA at tt and 0.46 nA at slow. A scratch run of the bank alone at ff, 85 C and 1.32 V put 13.7 nA into each sink with vbn and vcn at vss: the 10.1/9.5 um mirror device conducts that much in weak inversion at VGS = 0, and the cascode above it passes it on. Attempt 1: in standby only, the bank now pulls each sink's and the replica's cascode source to vdd through two PMOS switches in series, one on pdd and one on pd_b, so that the cascode sees a negative VGS. The mirror devices then draw their leakage from vdd, about 30 nA each at fast, within the standby budget, and deep power-down is unchanged. The row then reads 0.089 nA at tt, 0.46 nA at slow and 0.93 nA at fast, every one of 10 samples (``signoff sim signoff/krevo.toml standby_start --corner C``, 2026-12-26).

Start-up bench solver
---------------------

After the standby change, the startup bench with KLU took over 8 minutes a sample at fast on the extracted macro (``signoff sim signoff/krevo.toml startup --corner fast``, stopped), and at ff, -40 C, 1.32 V and at ss MOS with rsil bcs one sample in ten stopped with "timestep too small" on an internal node of the kit buffer that drives pd_n, at 0.23 ms and 0.37 ms into the 1 ms ramp, with vddd near 0.3 V (``make crossings``). A scratch copy of the failing sample stopped at the same point with the sparse solver alone, and passed with reltol 1e-4, with a 0.5 us step, or with a 1 TOhm shunt on every node. The deck now uses the sparse solver with reltol 1e-4, which keeps the circuit as it is, and each corner's ten samples take under 4 minutes (``signoff sim signoff/krevo.toml startup --corner C``, 2026-12-26).

On the compact floorplan with the PTAT leaf, the same trap came back at ff, -40 C and 1.32 V: sample 5 of ten stopped with "timestep too small" on the internal node of the kit buffer that drives pd_n, at 0.244 ms into the 1 ms ramp, at 0.32 V of supply (``tclsh crossings/run.tcl bias startup loop switch``, 2026-12-26). A probe of that sample (scratch) shows the core starting at 0.23 ms and the PTAT loop at 0.243 ms, so the step was being cut for the PTAT loop's start when the buffer's internal node, at 44 uV, failed to converge. The same deck passed with an ideal source in place of the buffer, with the trapezoidal method, with the default reltol, with abstol 1e-12, and with a 0.5 us or 0.2 us maximum step (scratch, 1 ms ramp only). The 0.5 us step, which had also passed the two earlier cases of this trap, keeps the circuit, the solver and the tolerances as they are; in scratch runs of the ramp all ten samples at that crossing passed with it. The startup bench's 1 ms ramp now runs at a 0.5 us maximum step. It then met every row at all nine crossings (``tclsh crossings/run.tcl startup``, 2026-12-26) and gave the same figures as before at tt, slow and fast, to the digits printed (``signoff sim signoff/krevo.toml startup --corner C``, 2026-12-26), in about 3 minutes a corner on eight cores.

PTAT leaf, first cut
--------------------

The first PTAT leaf was a constant-gm loop with a 1:16 PMOS pair over 20 rppd units, a plain 2/16 um NMOS mirror, and an output taken from a copy of the mirror's diode branch. On the leaf bench it gave 8.20 uA at tt and 27 C against 10 uA, a slope I(85 C)/I(-40 C) of 1.612 at tt and 1.645 at slow against 1.536, a supply movement of 3.42% at slow, and 12.0 nA on iptat in standby at fast (``signoff sim signoff/krevo_ptat.toml ptat_leaf --corner C --schematic``, 2026-12-26). A wake from standby took 718 ns at tt and a cold wake 1059 ns. The plain mirror let MN3 take the supply step and bent the slope through its drain voltage, and switching the output's diode branch kicked vnt at every wake. The loop mirror now has a self-cascode on each side, the resistor is 13 rppd units, and the output copies MP1 through a cascode biased from the loop, so the loop itself never switches. A foot switch under the output diode and a pull of its gate to vdd keep iptat under 0.01 nA in standby. The extracted leaf then gives 9.86 uA, a slope of 1.552 and 0.95% over the supply at tt, and a wake from standby in 173 ns (``signoff run signoff/krevo_ptat.toml``, 2026-12-26). With the first cut in place, the logic bench failed 24 checks, because the model's fitted iptat wake from standby (about 720 ns on the schematic) fell after the controller's 16-edge count, so iptat was still 0 A when ready rose (``signoff sim signoff/krevo.toml logic``, 2026-12-26). The reworked leaf wakes from standby in 145 ns to 195 ns on the extracted macro, and the logic bench passes with its checks unchanged. These were runs of the leaf alone and of the logic bench, not attempts at the macro's rows.

The output's switched nets first ran beside vnt in the leaf's layout, and the extracted wake from standby was 303 ns at slow against 210 ns once those tracks were moved away from it.

PTAT bench at -40 C
-------------------

The ptat bench first took its cold and hot points with ``op`` after ``option temp``. At -40 C the operating point did not converge on the schematic at tt, through gmin and source stepping, while the 27 C point beside it did (``signoff sim signoff/krevo.toml ptat --corner tt --schematic``, 2026-12-26). The bench now reaches each end with a ``dc temp`` sweep that starts from the solved 27 C point. In the macro's sign-off run on the extracted macro, the last point, 27 C and 1.2 V after the slow corner's -40 C and 1.08 V, then converged only through ngspice's transient fallback, which signoff notes as a possibly floating node (``signoff run signoff/krevo.toml``, 2026-12-26). The value read was the same as the model bench's operating point, 8.744 uA, but the bench now reaches that point with a supply sweep from 1.08 V at 27 C, which converges directly at every corner.

rppd in the top's GDS
---------------------

The first compact top failed LVS with the PTAT leaf placed: Magic reads the leaves' GDS to place them and dropped the EXTBlock layer that marks the rppd body, so the extracted top saw no resistor (``signoff run signoff/krevo_bias.toml --only drc,lvs``, 2026-12-26). The top now reads every leaf read-only, and its GDS carries the leaves exactly as they were written.

Finger width
------------

A device whose width and finger count are both integers in the netlist (w=4u, ng=8) was drawn with fingers of 0 um, because the layout's finger width was an integer division (``make build/layout/krevo_ptat.gds``, 2026-12-26, where the PTAT leaf's sink first had w=4u and ng=8). It is now a floating-point division.

Loop bench port
---------------

The macro's first sign-off run with the PTAT output gave no loop figure at any corner: ngspice stopped with "Too few parameters for subcircuit type krevo_loop", because the loop bench's instance of the split top still had the old port list without iptat (``signoff run signoff/krevo.toml``, 2026-12-26). The instance now carries iptat with a 1 kOhm hold like the other sinks, and the loop gain peak is 0.376 at tt, 0.388 at slow and 0.369 at fast, as before (``signoff sim signoff/krevo.toml loop --corner C``, 2026-12-26).
