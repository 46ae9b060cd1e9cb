Crossing runs
=============

The specification's ranges allow combinations that the three sign-off corners do not reach: a hot slow part on a low supply, a cold fast part on a high one, MOS and passives at opposite extremes, skewed MOS, and a digital supply equal to vdd. Each block's shortest bench and both wake-ups ran once at each of these crossings, outside CI, with ``make crossings`` (crossings/run.tcl) on 2026-12-26, on the extracted macro and leaves with the same decks, seeds and sample counts as the sign-off runs. The startup column comes from a second run of the startup bench alone (``tclsh crossings/run.tcl startup``), after the deck's solver was changed, as doc/failures.rst describes. The temperature and supply crossings use the sign-off corners with ``--at``, and the process crossings use the corners of crossings/krevo_crossings.toml. The run writes every row's verdict to build/crossings/summary.txt.

The benches are bias (the outputs at code 16, for every block on the output path), startup (10 mismatch samples, for the core and the start-up cell), loop (the core loop), switch (the trim array's MSB switch), wakeup (codes 16, 0 and 31 from deep power-down, with the controller) and standby (codes 16, 0 and 31 and an aborted wake from standby, with the controller).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed error at code 16 (30%)
     - Core after a 1 us ramp (at least 5 uA)
     - Injector once released (100 nA)
     - Lowest output after a ramp (at least 5 uA)
     - Loop gain peak (0.8)
     - MSB switch in Ru (0.1)
     - Wake-up from deep power-down (1.5 us)
     - Wake-up from standby (500 ns)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 16.5%
     - 7.25 uA
     - 0.49 nA
     - 6.83 uA
     - 0.359
     - 0.055
     - 980.5 ns
     - 321.5 ns
   * - ff, -40 C, 1.32 V, rsil bcs
     - 25.7%
     - 10.78 uA
     - 0.07 nA
     - 10.00 uA
     - 0.402
     - 0.050
     - 652.5 ns
     - 202.5 ns
   * - ff, 85 C, 1.08 V, rsil bcs
     - 15.6%
     - 9.84 uA
     - 11.0 nA
     - 9.45 uA
     - 0.370
     - 0.048
     - 842.5 ns
     - 262.5 ns
   * - slow with vddd = vdd = 1.08 V
     - 14.4%
     - 7.62 uA
     - 0.0004 nA
     - 6.85 uA
     - 0.388
     - 0.072
     - 829.7 ns
     - 256.5 ns
   * - fast with vddd = vdd = 1.32 V
     - 17.5%
     - 9.94 uA
     - 15.6 nA
     - 9.58 uA
     - 0.369
     - 0.039
     - 568.5 ns
     - 261.5 ns
   * - ss MOS, rsil and cap bcs, 27 C, 1.2 V
     - 18.2%
     - 10.20 uA
     - 0.04 nA
     - 9.53 uA
     - 0.389
     - 0.069
     - 661.5 ns
     - 239.5 ns
   * - ff MOS, rsil and cap wcs, 27 C, 1.2 V
     - 13.7%
     - 7.46 uA
     - 1.86 nA
     - 7.00 uA
     - 0.364
     - 0.037
     - 806.5 ns
     - 280.5 ns
   * - sf, 27 C, 1.2 V
     - 0.7%
     - 8.59 uA
     - 0.12 nA
     - 8.03 uA
     - 0.375
     - 0.047
     - 751.5 ns
     - 260.5 ns
   * - fs, 27 C, 1.2 V
     - 0.2%
     - 8.64 uA
     - 0.61 nA
     - 8.10 uA
     - 0.376
     - 0.056
     - 759.5 ns
     - 262.5 ns

Every row holds at every crossing. The start-up rows are the lowest of 10 samples (the injector the highest), and the startup bench runs at code 0, where the core current is lowest. The row that bounds the untrimmed error at 5% binds at tt alone, so the run's summary marks it missed at each crossing where the error is above 5%, where only the 30% row applies. The standby current row binds at tt alone as well: the crossings read from 28.4 uA (ss, 85 C, 1.08 V) to 44.0 uA (ff, -40 C, 1.32 V), and 40.4 uA at ss MOS with rsil bcs.

The slowest wake-up from deep power-down is 980.5 ns, at ss, 85 C and 1.08 V with code 31, where ready still follows the last output by 514.9 ns. The slowest wake-up from standby is 321.5 ns at the same crossing, with code 0. Both wake-ups ran at ss MOS with rsil and cap bcs, where the wakeup bench used not to finish (doc/failures.rst).

The two process crossings bracket the trim reach: ss MOS with rsil bcs leaves the outputs 18.2% low at code 16 and ff MOS with rsil wcs 13.7% high, inside the range that codes 31 and 0 cover at typical (about +24% and -18%).
