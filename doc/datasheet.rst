Krevo bias macro datasheet
==========================

Krevo supplies four 10 uA sinks and two 10 uA sources from a 1.2 V analog supply (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2. A five-bit code trims every output at once, and the macro wakes from power-down in under 0.9 us at any code and corner. This release is characterised on its extracted layout: every figure below comes from a run of the drawn, extracted macro unless it says otherwise.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - pd_n
     - input
     - vddd
     - low powers the macro down and clamps every bias gate; high enables it
   * - trim4..trim0
     - input
     - vddd
     - trim code, trim4 most significant; each bit drives a PMOS switch in the trim array through a level shifter
   * - test_en
     - input
     - vddd
     - high turns on itest while pd_n is high
   * - isink0..isink3
     - output
     - pin at 0.5 V
     - 10 uA sinks
   * - isource0, isource1
     - output
     - pin at vdd - 0.5 V
     - 10 uA sources
   * - itest
     - output
     - pin at 0.5 V
     - 10 uA replica sink, off unless test_en

The digital pins come from the radio's vddd domain, which can sit up to 0.24 V below vdd. The pd_n and test_en input stages and the trim bits' level shifters take these levels on vdd. None of them draws static current, the test_en stage draws none in power-down whatever level test_en holds, and an unpowered digital domain leaves pd_n low, so the macro stays powered down.

Wake-up sequence
----------------

Hold pd_n low for power-down. Every bias gate is clamped, the trim switches open, the vcp pull is opened at its foot, and the supply current falls to 0.167 uA at ff, 1.32 V and 85 C (extracted layout, ``signoff run signoff/krevo.toml``, 2026-12-25). When pd_n rises, the start-up injector pulls vpg down, the core starts, and the injector turns itself off once the core conducts. Every output is within 1% of its final value 825 ns after the pd_n edge at typical, 880 ns at slow and 719 ns at fast, the worst of codes 0, 16 and 31 each time (extracted layout, same run). The wake time scales with the core current, so code 0 is the slowest. At typical and code 16 the outputs overshoot by about 3.5% near 430 ns (schematic, ``make plots``). Dropping pd_n at any point returns the macro to power-down, including within 80 ns of a release.

.. image:: wakeup.png

Trim procedure
--------------

Set test_en high and load the pins at their specified levels, at 27 C and 1.2 V. The procedure in trim/trim.tcl (``krevo::trim::search``) takes a command that sets a code and returns the itest reading in uA. It sets the bits from trim4 down, keeping each bit while itest stays at or below 10 uA, then reads the neighbouring code and keeps whichever of the last two lies nearer 10 uA. It takes six readings at most. It stops with an error when a reading is not a finite number between 2 and 20 uA, or when the chosen code is more than one step from 10 uA, which marks a part outside the trim reach. Program the chosen code into the trim pins and set test_en low.

At typical, code 16 gives 9.97 uA, code 0 gives 8.25 uA and code 31 gives 12.30 uA (schematic, ``make plots``), a reach of -17.2% to +23.4%. The largest step is 1.59% (code 23 to 24), so a trimmed part lies within about 0.8% of 10 uA before mismatch between itest and the outputs. The reach covers ss MOS with rsil bcs (18.0% low at code 16) and ff MOS with rsil wcs (13.7% high), as doc/crossings.rst reports.

.. image:: trim_codes.png

Characteristics
---------------

Every figure below comes from ``signoff run signoff/krevo.toml`` on 2026-12-25, on the extracted macro and leaves, split by corner from that run's own folders. The corners are tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). Matching runs at tt alone and the power-down current at fast alone, as the specification asks. A blank cell was not run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
   * - Untrimmed output error
     - code 16, worst of six outputs against 10 uA
     - 0.32%
     - 14.53%
     - 17.61%
     - 5% at tt, 30%
   * - Trimmed output error
     - trimmed at 27 C and 1.2 V; 30 samples at tt, 10 at slow and fast
     - 1.71%
     - 1.90%
     - 1.76%
     - 3%
   * - Trimmed output error over supply and temperature
     - trimmed at 27 C and 1.2 V, then -40 to 85 C, 1.08 to 1.32 V
     - 3.82%
     - 3.95%
     - 5.09%
     - 12%
   * - Output movement over supply
     - 1.08 to 1.32 V, codes 16 and 31
     - 2.05%
     - 2.50%
     - 2.08%
     - 3%
   * - Wake-up to 1%
     - worst of codes 0, 31 and 16
     - 825 ns
     - 880 ns
     - 719 ns
     - 1.5 us
   * - Sink matching
     - sigma of isink0 against isink3, 30 samples, untrimmed
     - 0.42%
     -
     -
     - 1%
   * - Source matching
     - sigma of isource0 against isource1, 30 samples, untrimmed
     - 0.41%
     -
     -
     - 1%
   * - Enabled supply current
     - code 16, sourced current included
     - 119.4 uA
     - 102.9 uA
     - 139.9 uA
     - 190 uA at tt
   * - Power-down supply current
     - worst of three entries into power-down
     -
     -
     - 0.167 uA
     - 0.5 uA at fast
   * - Core loop gain peak
     - loop broken at the mirror gate
     - 0.376
     - 0.388
     - 0.369
     - 0.8
   * - Core current after a supply ramp
     - 1 us and 1 ms ramps, code 0, 10 samples, lowest
     - 8.62 uA
     - 7.62 uA
     - 9.93 uA
     - at least 5 uA
   * - Injector current once released
     - 1 us and 1 ms ramps, code 0, 10 samples, highest
     - 0.29 nA
     - 0.0004 nA
     - 16.0 nA
     - 100 nA
   * - Lowest output after a supply ramp
     - 1 us and 1 ms ramps, code 0, 10 samples
     - 8.08 uA
     - 6.85 uA
     - 9.60 uA
     - at least 5 uA
   * - MSB trim switch resistance
     - in units of one rsil segment
     - 0.052
     - 0.072
     - 0.039
     - 0.1

Without mismatch, the schematic figures lie within 0.1% of these, and the mismatch figures differ by the draws, as README.md explains. The wake-up is faster on the schematic (715 ns at slow), because the drawn wiring adds about 3.9 pF to the macro's nets. README.md gives both columns.

At typical and code 16 the untrimmed output falls steadily with temperature, from 10.27 uA at -40 C to 9.81 uA at 85 C, and it rises with the supply by 1.5% to 2.0% from 1.08 to 1.32 V, depending on the temperature (schematic, ``make plots``).

.. image:: current_temperature.png

.. image:: current_supply.png

The plots come from ``make plots`` (doc/plots.tcl), which runs ngspice on the schematic netlists at the typical corner.

Layout
------

The macro is 482.7 um by 230.0 um (111,014 um2, bounding box). The areas below and the rule figures come from ``signoff run signoff/krevo_bias.toml`` on 2026-12-25, on the drawn layout. The leaves are stacked, the output bank at the bottom and the input stages at the top, with a routing channel between each two, and every pin leaves on a column at the left edge, where the macro's pins are labelled at the top. The leaves take 31,700 um2 together, and the floorplan has not been compacted yet.

.. image:: layout.png

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area
     - Contents
   * - krevo_core
     - 6,900 um2
     - common-centroid PMOS pair, interdigitated NMOS mirror, clamps
   * - krevo_rtrim
     - 10,433 um2
     - 116 rsil units in one row with a tie ring, five PMOS switches, level shifters
   * - krevo_bank
     - 10,604 um2
     - common-centroid sink and source rows with cascodes and dummies
   * - krevo_casgen
     - 3,016 um2
     - vpd copies beside their diode, cascode bias diodes
   * - krevo_startup
     - 563 um2
     - sense copy, pull-up, injector
   * - krevo_inputs
     - 181 um2
     - pd_n and test_en stages

Every leaf and the top pass the kit's DRC and LVS in their own configurations. The project's own rule measure finds every N+ area within 8.74 um of a substrate tie (LU.b asks 20 um) and no wide-metal spacing below its rule, with 0.005 um of margin at the closest point.
