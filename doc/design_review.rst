Design review
=============

The plan was reviewed by reading, with concrete cases worked through it. A second reading of the plan against the specification added three cases (R1 to R3). After the first cut, a reading of the plan against its figures added DR9 to DR11, and the change to a PMOS-pair core was read against the requirements and the changed plan before it was signed off, with its hand calculations checked in scratch decks (R4 to R8). The plan's retention mode was read in the same way before standby was designed, which added DR12 and DR13. Each finding below keeps its failing case, its severity, the fix, and the test or run that covers it, with that run's state in this release. Bench figures come from ``signoff run signoff/krevo.toml`` in ``bash .ci/run`` on a clean clone (2026-12-26), on the extracted macro with the PTAT leaf and the compact floorplan, split by corner from that run's own folders; crossing figures come from the runs that doc/crossings.rst names; and those marked scratch from ngspice decks outside the project, as doc/failures.rst describes.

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
     - powerdown at fast, pd_n from a kit buffer on vddd at 1.08 V: 0.219 uA at worst over its four entries. The controller's clock current on vddd in power-down, from report_power on the routed controller: 52.4 uA at the fast Liberty corner and 42.0 uA at the slow one, an upper bound, given in the datasheet apart from the vdd rows.
     - yes
   * - DR2
     - A truncating search ends up to 1 LSB low, and per-device Pelgrom terms at 50 um2 put a 30-sample set outside 3%.
     - blocking
     - The search keeps the nearer of the two final codes. Sinks and the replica use about 100 um2 and sources about 30 um2 at gm/Id 8, and the vbp diode and its pull are two units each, cascoded.
     - trim (30 samples, worst of six outputs): 1.56%. match: sink 0.517%, source 0.400% sigma at tt over 30 samples, and 0.460% and 0.462% over 60 (``signoff sim signoff/krevo.toml match --corner tt --samples 60``, 2026-12-26). Unit test trim-2.1, where the target is 0.9 LSB above a code and the upper code must win.
     - yes
   * - DR3
     - The uncascoded generator copies, the NMOS pull and the MSB switch move the outputs 5 to 6% over the supply at slow.
     - blocking
     - The copies and pulls are cascoded, and every switch stays under Ru/10.
     - psr at codes 16 and 31, with the PMOS-pair core: 2.05% at tt, 2.47% at slow, 2.05% at fast. The switch bench: 0.072 Ru at slow.
     - yes
   * - DR4
     - About 8 pF on vbn slews in 0.5 us at 10 uA, so the slow corner reaches 1.3 to 1.45 us.
     - major
     - The vbn diode runs at 40 uA in four output units.
     - wakeup, worst of codes 0, 31 and 16, iptat included: 770.5 ns at tt, 835.5 ns at slow and 709.5 ns at fast, where iptat settles last and the three codes lie within 1 ns, and 992.5 ns at worst over the crossings (ss, 85 C, 1.08 V, ``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26).
     - yes
   * - DR5
     - A wake aborted 100 ns after release leaves the start-up sense node high, and the injector pulls against the vpg clamp in power-down.
     - major
     - The sense node is clamped to vss in power-down.
     - powerdown, entry from a wake aborted 80 ns after release: 0.218 uA at fast. startup_release: at most 15.6 nA.
     - yes
   * - DR6
     - A controller that keeps its count through an aborted wake raises ready 250 ns after the second release.
     - major
     - Power-down clears the count and ready.
     - logic_bench, with the request withdrawn at counts 1, 40 and 47 and after ready, ready checked at exactly 48 edges after pd_n and never high while pd_n is low, with each corner's model: 0 failures. The planted fault that keeps the count is caught in the signoff run (controller_count_kept), with 381 failed checks. ready_after_settle on the extracted macro with the controller in the loop: ready rises at least 663.7 ns after the last output settles (slow), and at least 231.5 ns after a wake from standby (tt and fast).
     - yes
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
     - A scratch run of the planned generator at tt left every output at 0.5 nA 10 us after release. wakeup_alive: 17.46% at worst (fast). startup_outputs: at least 6.01 uA (slow), where iptat is the lowest output.
     - yes
   * - R2
     - The trim reach has no reserve for the process crossings, and a part outside it is trimmed to code 0 or 31 without an error.
     - major
     - The procedure stops with an error when its final reading is more than one step from 10 uA. The array now has R0 of 83 units and steps of one unit, which reaches -17.2% to +23.4% of the code-16 current at typical with the largest step 1.59% (``make plots``, schematic), and the trim_process row trims 10 samples at the slow and fast corners.
     - Unit tests trim-3.5 and trim-3.6 (tables several steps above and below the target). trim_process: 1.32% at worst (fast). The crossing runs put ss with rsil bcs 18.2% high and ff with rsil wcs 13.7% low at code 16, inside the reach.
     - yes
   * - R3
     - test_en can stay high in power-down, and its input stage then conducts with vddd 0.24 V below vdd.
     - major
     - The test_en stage is a NAND with pd_b, so its NMOS stack is open in power-down at either input level.
     - powerdown, entry from test mode with test_en held high: 0.219 uA at fast.
     - yes
   * - DR9
     - The degenerated device runs at 1/(K M) of its partner's density, deeper in weak inversion than the branch's nominal gm/Id, so (dN + dP)/ln(K M) read at the nominal level was up to two times optimistic, and the NMOS-pair core missed the supply row by about three times.
     - blocking
     - The pair is PMOS (MP1 one 63.4/2 um unit, MP2 sixteen, K = 16) over an 8.7/16 um NMOS mirror near gm/Id 6, with the trim array at vdd behind PMOS switches and five level shifters that draw no static current. The outputs are copied from vng, the degenerated branch, through a cascoded copy. Every device's gds/Id is read at its own density from long-channel tables (L from 1 to 16 um).
     - psr at codes 16 and 31 on the extracted macro: 2.05% at tt, 2.47% at slow and 2.05% at fast. tests/gmidlong.test holds one long device's stated gm/Id to an ngspice operating point within 5%. doc/failures.rst gives the six attempts.
     - yes
   * - DR10
     - Long core devices put several picofarads on vng and vpg, and the wake-up scales with the core current, so the slow corner at code 0 is the worst case.
     - blocking
     - The pair stays at L = 2 um in weak inversion, and only the mirror, which carries the supply step, is 16 um long. A 12/24 um mirror was rejected for its 1.02 us wake at slow.
     - wakeup at codes 0, 31 and 16, every corner, on the extracted macro, iptat included: 770.5 ns at tt, 835.5 ns at slow and 709.5 ns at fast, where iptat settles last and the three codes lie within 1 ns, and 992.5 ns at worst over the crossings (ss, 85 C, 1.08 V, ``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26).
     - yes
   * - DR11
     - Device probes vanish on an extracted netlist, so the loop and startup benches could not run once the core and the start-up cell were drawn.
     - major
     - krevo_core brings out vpg and vpgm and krevo_startup its injector drain inj, joined only in the top. The loop and startup benches wire the leaves themselves, with the loop break and 0 V ammeters between those pins, and read the core current in the array's pin.
     - loop and startup rows with every leaf drawn: loop gain peak 0.376, 0.388 and 0.369; core current after a ramp at least 7.62 uA; injector at most 15.6 nA.
     - yes
   * - R4
     - At ff and 85 C with code 0, the start-up sense copy (an eighth of MN4) held the injector only weakly, and it leaked 24 nA into vpg against the 100 nA limit, with little margin left for the ff crossings.
     - major
     - The sense copy MS is a quarter of MN4 (2.175/16 um), and the startup bench runs at code 0, where the core current and the sense are lowest.
     - startup_release at code 0 on the extracted leaves: at most 15.6 nA, at fast. The leaf's own row on the extracted start-up cell: 9.9 nA at fast.
     - yes
   * - R5
     - The source outputs' vbp diode and pull could be at a different current density from the sources, which would move the sources against the sinks over the supply.
     - minor
     - The vbp diode is two source units under one cascode, at the sources' own density.
     - psr on the extracted macro, sources included: 2.05% at tt, 2.47% at slow and 2.05% at fast. A scratch run at ss, 85 C and 1.08 V, code 31, put the sources 0.16% from the sinks.
     - yes
   * - R6
     - The kit's current per micron changes with finger width, so copies drawn with other finger widths than their reference carry a systematic ratio error.
     - major
     - Every copy shares its reference's finger width: MN3, MN4 and MNK at 1.45 um, MP1, MP2 and MPB at 6.34 um, and MPA and MPD at 3.275 um. Scaled devices in the sizing keep the exact multiple of their reference's width on the 5 nm grid.
     - tests/sizing.test (every netlisted size against the sizing) and tests/gmid.test cases scaled-1 to scaled-5. function at every corner on the extracted macro: 17.46% at worst (fast), 0.29% at tt.
     - yes
   * - R7
     - At ss, 85 C and 1.08 V the cascode headroom narrows, and vcn set for -40 C could leave the sink cascodes near the edge of saturation.
     - minor
     - vcn is set for about 0.3 V across the mirror devices at typical, which leaves the cascodes at least 0.13 V of margin at ss, 85 C and 1.08 V (scratch, code 31).
     - The crossing runs in doc/crossings.rst: at ss, 85 C and 1.08 V every row holds, with the lowest output after a ramp at 6.82 uA (``tclsh crossings/run.tcl startup``, 2026-12-26).
     - yes
   * - R8
     - The wake-up budget and the overshoot at release were stated for the schematic only.
     - minor
     - The wake-up is judged on the extracted macro at codes 0, 31 and 16, and its stretch goal of 0.5 us stays unmet.
     - wakeup and wakeup_stretch on the extracted macro, iptat included: 770.5 ns at tt, 835.5 ns at slow and 709.5 ns at fast, where iptat settles last and the three codes lie within 1 ns, and 992.5 ns at worst over the crossings (ss, 85 C, 1.08 V, ``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26).
     - yes (stretch unmet)
   * - DR12
     - A retention mode that leaves the bias lines floating loses them at fast: each held line hangs on L = 1 um NMOS devices at VGS = 0 (27 squares on vbn, 14 on vbp, 7 on vpd), which drain 5 mV, 4 to 5% of the outputs, within 35 to 75 ns at ff and 85 C.
     - blocking
     - No line floats. In standby the core, the trim array with its level shifters and the start-up cell keep running, and the core holds vpg and vng itself. The generator's lines and the bank are clamped as in deep power-down, and only the copies that load the core (MNK, MNP and the half MPB) stay on.
     - wakeup_standby at codes 16, 0 and 31 and after an aborted wake, every corner, on the extracted macro: 268.5 ns at tt, 265.5 ns at slow and 268.5 ns at fast, each at code 0, and 328.5 ns at worst over the crossings (ss, 85 C, 1.08 V, ``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26). powerdown, with a fourth entry into deep power-down from standby: 0.219 uA at worst at fast, and 0.215 uA after the entry from standby. standby_start, standby raised in deep power-down and on a 1 us ramp, 10 samples: the core at least 7.62 uA (slow), every output at most 0.93 nA (fast).
     - yes
   * - DR13
     - A drain switch in MP2's path returns about 0.13 pC from MP2's drain junction into vng at every wake, a 30 mV step, and the core's slow mode then needs 400 to 500 ns to come back within 1%.
     - major
     - The core carries no switch in any branch, and standby keeps it running. The generator's release was made to disturb it less, because clamping MNK and MNP in standby kicked vng by about 10 mV at the release (scratch), and they now stay on.
     - wakeup_standby, whose figure includes the core's recovery from the generator's release: 268.5 ns at tt, 265.5 ns at slow and 268.5 ns at fast, each at code 0, and 328.5 ns at worst over the crossings (ss, 85 C, 1.08 V, ``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26). A scratch probe of the release put the kick on vng at about 0.1 mV.
     - yes
