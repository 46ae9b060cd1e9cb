Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases through it by hand. A second reading of the plan against the specification added three cases (R1 to R3). After the first cut, a review of the plan against its figures added DR9 to DR11, and the change to a PMOS-pair core was reviewed before it was signed off, by a reviewer who had only the requirements and the changed plan and checked its hand calculations with scratch decks of its own (R4 to R8). Each finding below keeps its failing case, its severity, the fix, and the test or run that covers it, with that run's state in this release. Figures are from the schematic: bench figures come from ``signoff run signoff/krevo.toml`` (or ``signoff sim signoff/krevo.toml BENCH --corner CORNER`` on the same decks for a per-corner split), and those marked scratch from ngspice decks outside the project, as doc/failures.rst describes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - DR1
     - A controller clocked on the analog rail draws about 16 uA in power-down at ff, 1.32 V, 85 C, against 0.5 uA.
     - blocking
     - The controller runs on vddd. pd_n is active low at vddd level, its input stage on vdd draws nothing with pd_n low, and the trim bits drive only NMOS switch gates.
     - powerdown at fast, pd_n from a kit buffer on vddd at 1.08 V: 0.153 uA. The controller's clock current from the flow is not built yet.
     - yes (flow part open)
   * - DR2
     - A truncating search ends up to 1 LSB low, and per-device Pelgrom terms at 50 um2 put a 30-sample set outside 3%.
     - blocking
     - The search keeps the nearer of the two final codes. Sinks and the replica use 105 um2 and sources 33 um2 at gm/Id 8, and the vbp diode and its pull are two units each, cascoded.
     - trim (30 samples, worst of six outputs): 1.71%. match: sink 0.44%, source 0.53% sigma at tt. Unit test trim-2.1, where the target is 0.9 LSB above a code and the upper code must win.
     - yes
   * - DR3
     - The uncascoded generator copies, the NMOS pull and the MSB switch move the outputs 5 to 6% over the supply at slow.
     - blocking
     - The copies and pulls are cascoded, and every switch stays under Ru/10.
     - psr at codes 16 and 31, with the PMOS-pair core: 2.05% at tt, 2.43% at slow, 1.99% at fast. The switch bench: 0.070 Ru at slow.
     - yes
   * - DR4
     - About 8 pF on vbn slews in 0.5 us at 10 uA, so the slow corner reaches 1.3 to 1.45 us.
     - major
     - The vbn diode runs at 40 uA in four output units.
     - wakeup: 360 ns at tt, 380 ns at slow, 339 ns at fast.
     - yes
   * - DR5
     - A wake aborted 100 ns after release leaves the start-up sense node high, and the injector pulls against the vpg clamp in power-down.
     - major
     - The sense node is clamped to vss in power-down.
     - powerdown, entry from a wake aborted 80 ns after release: 0.152 uA at fast. startup_release: at most 25.9 nA.
     - yes
   * - DR6
     - A controller that keeps its count through an aborted wake raises ready 250 ns after the second release.
     - major
     - Power-down clears the count and ready.
     - logic_bench, with the request withdrawn at counts 1, 40 and 47 and after ready. Not built yet.
     - open
   * - DR7
     - Tcl's expr compares strings, so a missing or garbled reading steers the search without an error.
     - minor
     - Every reading must pass ``string is double -strict`` and lie within 2 to 20 uA, or the procedure stops.
     - tests/trim.test, cases trim-4.* (empty, "failed", nan, inf, 1e400, "12 uA", 1.5 and 25 uA).
     - yes
   * - DR8
     - A load source hung from the vdd node returns the sourced current unseen, so idd reads 20 uA low.
     - minor
     - A 0 V ammeter in the vdd pin, with the source loads returned on its supply side.
     - bias.sourced_error_pct (row idd_sourced): under 1e-4%.
     - yes
   * - R1
     - The generator's copies are cascoded from vcp, and vcp was set by pulls on vbn and vcn, so after a clamped power-down the copies stay off and every output is dead while the core runs.
     - blocking
     - vcp is pulled by an M1 copy on vng, which the core alone starts. The wakeup bench holds every output's final value within 30% of 10 uA, and the startup bench every output above 5 uA.
     - A scratch run of the planned generator at tt left every output at 0.5 nA 10 us after release. wakeup_alive: 26.1% at worst (fast). startup_outputs: at least 7.36 uA.
     - yes
   * - R2
     - The trim reach has no reserve for the process crossings, and a part outside it is trimmed to code 0 or 31 without an error.
     - major
     - The procedure stops with an error when its final reading is more than one step from 10 uA. The reach itself is not widened, because the 1.7% step limit holds it at about -18% to +24% of the code-16 current.
     - Unit tests trim-3.5 and trim-3.6 (tables several steps above and below the target). Scratch runs at 27 C and 1.2 V: code 31 gives 10.00 uA at ss with rsil wcs, code 0 gives 9.85 uA at ff with rsil bcs.
     - no (trim_reach pending)
   * - R3
     - test_en can stay high in power-down, and its input stage then conducts with vddd 0.24 V below vdd.
     - major
     - The test_en stage is a NAND with pd_b, so its NMOS stack is open in power-down at either input level.
     - powerdown, entry from test mode with test_en held high: 0.153 uA at fast.
     - yes
