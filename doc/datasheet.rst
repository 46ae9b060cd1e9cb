Krevo bias macro datasheet
==========================

Krevo supplies four 10 uA sinks and two 10 uA sources from a 1.2 V analog supply (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2. A five-bit code trims every output at once, and the macro wakes from power-down in about 0.4 us. This release is characterised on the schematic with estimated wire loads; no layout figure exists yet.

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
     - trim code, trim4 most significant; each bit drives an NMOS switch gate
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

The digital pins come from the radio's vddd domain, which can sit up to 0.24 V below vdd. Only the pd_n and test_en input stages take these levels on vdd. Neither draws current in power-down, whatever level test_en holds, and an unpowered digital domain leaves pd_n low, so the macro stays powered down.

Wake-up sequence
----------------

Hold pd_n low for power-down. Every bias gate is clamped, the trim array and the vcp pull are opened at their feet, and the supply current falls to 0.153 uA at ff, 1.32 V and 85 C. When pd_n rises, the start-up injector pulls vpg down, the core starts, and the injector turns itself off once the core conducts. Every output is within 1% of its final value 360 ns after the pd_n edge at typical, 380 ns at slow and 339 ns at fast. The outputs overshoot by about 30% near 150 ns, so a load that cannot take 13 uA must wait the full wake-up time. Dropping pd_n at any point returns the macro to power-down, including within 80 ns of a release.

.. image:: wakeup.png

Trim procedure
--------------

Set test_en high and load the pins at their specified levels, at 27 C and 1.2 V. The procedure in trim/trim.tcl (``krevo::trim::search``) takes a command that sets a code and returns the itest reading in uA. It sets the bits from trim4 down, keeping each bit while itest stays at or below 10 uA, then reads the neighbouring code and keeps whichever of the last two lies nearer 10 uA. It takes six readings at most. It stops with an error when a reading is not a finite number between 2 and 20 uA, or when the chosen code is more than one step from 10 uA, which marks a part outside the trim reach. Program the chosen code into the trim pins and set test_en low.

At typical, code 16 gives 9.75 uA, code 0 gives 8.02 uA and code 31 gives 12.12 uA. The largest step is 1.62% (code 27 to 28), so a trimmed part lies within about 0.8% of 10 uA before mismatch between itest and the outputs.

.. image:: trim_codes.png

Characteristics
---------------

Every figure below comes from ``signoff run signoff/krevo.toml`` on the schematic, or, for the per-corner split of a row that run reports as a worst case and for matching at slow and fast, from ``signoff sim signoff/krevo.toml BENCH --corner CORNER`` on the same decks and seeds, at the corners tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
   * - Untrimmed output error
     - code 16
     - 2.52%
     - 22.98%
     - 26.10%
     - 5% at tt, 30%
   * - Trimmed output error
     - worst of six outputs; 30 mismatch samples at tt, nominal at slow and fast
     - 1.71%
     - 0.03% (code 31)
     - 0.46% (code 1)
     - 3% at tt
   * - Trimmed output error over supply and temperature
     - trimmed at 27 C and 1.2 V; 1.08 to 1.32 V, -40 to 85 C, vddd 1.08 to 1.32 V
     - 5.97%
     - 6.04%
     - 5.16%
     - 12%
   * - Output movement over supply
     - vdd and vddd 1.08 to 1.32 V, codes 16 and 31
     - 8.27%
     - 10.23%
     - 6.91%
     - 3% (not met)
   * - Wake-up to 1%
     - from settled power-down
     - 360 ns
     - 380 ns
     - 339 ns
     - 1.5 us
   * - Sink matching
     - sigma of isink0 against isink3, 30 samples, untrimmed
     - 0.44%
     - 0.59%
     - 0.34%
     - 1%
   * - Source matching
     - sigma of isource0 against isource1, 30 samples, untrimmed
     - 0.53%
     - 0.66%
     - 0.44%
     - 1%
   * - Enabled supply current
     - code 16, sourced current included
     - 118.0 uA
     - 93.0 uA
     - 152.3 uA
     - 190 uA at tt
   * - Power-down supply current
     - worst of three entries into power-down
     - 0.009 uA
     - 0.001 uA
     - 0.153 uA
     - 0.5 uA at fast
   * - Core loop gain peak
     - loop broken at the mirror gate
     - 0.494
     - 0.510
     - 0.489
     - 0.8
   * - Core current after a supply ramp
     - 1 us and 1 ms ramps, 10 samples, lowest
     - 9.82 uA
     - 7.79 uA
     - 12.60 uA
     - at least 5 uA

The untrimmed output has a shallow minimum near 15 C and rises by about 1.4% at each end of the temperature range. It moves with the supply by about 8% over the full range, which is the row that this release misses.

.. image:: current_temperature.png

.. image:: current_supply.png

The plots come from ``make plots`` (doc/plots.tcl), which runs ngspice on the schematic netlists at the typical corner.
