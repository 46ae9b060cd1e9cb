Crossing runs
=============

The specification's ranges allow combinations that the three sign-off corners do not reach: a hot slow part on a low supply, a cold fast part on a high one, MOS and passives at opposite extremes, skewed MOS, and a digital supply equal to vdd. Each block's shortest bench ran once at each of these crossings, outside CI, with ``make crossings`` (crossings/run.tcl) on 2026-12-25, on the extracted macro and leaves with the same decks, seeds and sample counts as the sign-off runs. The temperature and supply crossings use the sign-off corners with ``--at``, and the process crossings use the corners of crossings/krevo_crossings.toml. The run writes every row's verdict to build/crossings/summary.txt.

The benches are bias (the outputs at code 16, for every block on the output path), startup (10 mismatch samples, for the core and the start-up cell), loop (the core loop) and switch (the trim array's MSB switch).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed error at code 16 (30%)
     - Core after a 1 us ramp (at least 5 uA)
     - Injector once released (100 nA)
     - Lowest output after a ramp (at least 5 uA)
     - Loop gain peak (0.8)
     - MSB switch in Ru (0.1)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 16.5%
     - 7.25 uA
     - 0.51 nA
     - 6.82 uA
     - 0.359
     - 0.055
   * - ff, -40 C, 1.32 V, rsil bcs
     - 25.7%
     - 10.78 uA
     - 0.08 nA
     - 10.04 uA
     - 0.402
     - 0.050
   * - ff, 85 C, 1.08 V, rsil bcs
     - 15.7%
     - 9.84 uA
     - 11.4 nA
     - 9.45 uA
     - 0.370
     - 0.048
   * - slow with vddd = vdd = 1.08 V
     - 14.5%
     - 7.62 uA
     - 0.0004 nA
     - 6.85 uA
     - 0.388
     - 0.072
   * - fast with vddd = vdd = 1.32 V
     - 17.6%
     - 9.93 uA
     - 16.0 nA
     - 9.60 uA
     - 0.369
     - 0.039
   * - ss MOS, rsil and cap bcs, 27 C, 1.2 V
     - 18.0%
     - 10.19 uA
     - 0.04 nA
     - 9.51 uA
     - 0.389
     - 0.069
   * - ff MOS, rsil and cap wcs, 27 C, 1.2 V
     - 13.7%
     - 7.46 uA
     - 1.92 nA
     - 7.03 uA
     - 0.364
     - 0.037
   * - sf, 27 C, 1.2 V
     - 0.8%
     - 8.59 uA
     - 0.12 nA
     - 8.04 uA
     - 0.375
     - 0.047
   * - fs, 27 C, 1.2 V
     - 0.2%
     - 8.64 uA
     - 0.64 nA
     - 8.11 uA
     - 0.376
     - 0.056

Every row holds at every crossing. The start-up rows are the lowest of 10 samples (the injector the highest), and the startup bench runs at code 0, where the core current is lowest. The row that bounds the untrimmed error at 5% binds at tt alone, so the run's summary marks it missed at each crossing, where only the 30% row applies. No crossing needed a mended block or a row of its own in signoff/.

The two process crossings bracket the trim reach: ss MOS with rsil bcs leaves the outputs 18.0% low at code 16 and ff MOS with rsil wcs 13.7% high, inside the range that codes 31 and 0 cover at typical (about +24% and -18%).
