Crossing runs
=============

The specification's ranges allow combinations that the three sign-off corners do not reach: a hot slow part on a low supply, a cold fast part on a high one, MOS and passives at opposite extremes, skewed MOS, and a digital supply equal to vdd. Each block's shortest bench and both wake-ups ran at each of these crossings, outside CI, with ``make crossings`` (crossings/run.tcl), on the extracted macro and leaves with the same decks, seeds and sample counts as the sign-off runs. Every column comes from runs on 2026-12-26 on the compact floorplan with the PTAT leaf placed: the wakeup, standby and ptat columns from ``tclsh crossings/run.tcl wakeup standby ptat``, the bias, loop and switch columns from ``tclsh crossings/run.tcl bias startup loop switch``, and the start-up columns from ``tclsh crossings/run.tcl startup``, run again after the startup bench's 1 ms ramp went to a 0.5 us step, as doc/failures.rst describes. In the run before that change, one sample of ten at ff, -40 C and 1.32 V gave no start-up figure. The temperature and supply crossings use the sign-off corners with ``--at``, and the process crossings use the corners of crossings/krevo_crossings.toml. The run writes every row's verdict to build/crossings/summary.txt.

The benches are bias (the outputs at code 16, for every block on the output path), startup (10 mismatch samples, for the core, the PTAT loop and their start-up cells), loop (the core loop), switch (the trim array's MSB switch), wakeup (codes 16, 0 and 31 from deep power-down, with the controller), standby (codes 16, 0 and 31 and an aborted wake from standby, with the controller) and ptat (iptat's slope, value and supply movement at code 16).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed error at code 16 (30%)
     - Core after a 1 us ramp (at least 5 uA)
     - Injector once released (100 nA)
     - Lowest output after a ramp (at least 5 uA)
     - PTAT loop after a ramp (at least 0.5 uA)
     - PTAT injector once released (100 nA)
     - Loop gain peak (0.8)
     - MSB switch in Ru (0.1)
     - Wake-up from deep power-down (1.5 us)
     - Wake-up from standby (500 ns)
     - PTAT slope (5%)
     - PTAT value (20%)
     - PTAT over supply (3%)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 16.5%
     - 7.25 uA
     - 0.49 nA
     - 6.82 uA
     - 1.31 uA
     - 0.50 nA
     - 0.359
     - 0.055
     - 992.5 ns
     - 328.5 ns
     - 1.75%
     - 12.56%
     - 1.21%
   * - ff, -40 C, 1.32 V, rsil bcs
     - 25.7%
     - 10.78 uA
     - 0.07 nA
     - 7.99 uA
     - 1.09 uA
     - 0.13 nA
     - 0.402
     - 0.050
     - 733.5 ns
     - 261.5 ns
     - 0.91%
     - 12.42%
     - 1.04%
   * - ff, 85 C, 1.08 V, rsil bcs
     - 15.6%
     - 9.84 uA
     - 11.0 nA
     - 9.44 uA
     - 1.64 uA
     - 11.7 nA
     - 0.370
     - 0.048
     - 843.5 ns
     - 268.5 ns
     - 0.52%
     - 12.42%
     - 1.42%
   * - slow with vddd = vdd = 1.08 V
     - 14.4%
     - 7.62 uA
     - 0.0004 nA
     - 6.01 uA
     - 0.856 uA
     - 0.0005 nA
     - 0.388
     - 0.072
     - 836.5 ns
     - 265.5 ns
     - 1.75%
     - 12.56%
     - 1.16%
   * - fast with vddd = vdd = 1.32 V
     - 17.5%
     - 9.94 uA
     - 15.6 nA
     - 9.58 uA
     - 1.65 uA
     - 17.1 nA
     - 0.369
     - 0.039
     - 709.5 ns
     - 267.5 ns
     - 0.91%
     - 12.42%
     - 1.42%
   * - ss MOS, rsil and cap bcs, 27 C, 1.2 V
     - 18.2%
     - 10.20 uA
     - 0.04 nA
     - 9.52 uA
     - 1.39 uA
     - 0.04 nA
     - 0.389
     - 0.069
     - 728.5 ns
     - 246.5 ns
     - 1.66%
     - 9.45%
     - 1.23%
   * - ff MOS, rsil and cap wcs, 27 C, 1.2 V
     - 13.7%
     - 7.46 uA
     - 1.86 nA
     - 7.01 uA
     - 1.11 uA
     - 2.18 nA
     - 0.364
     - 0.037
     - 808.5 ns
     - 286.5 ns
     - 1.19%
     - 9.95%
     - 1.05%
   * - sf, 27 C, 1.2 V
     - 0.7%
     - 8.59 uA
     - 0.12 nA
     - 8.03 uA
     - 1.23 uA
     - 0.14 nA
     - 0.375
     - 0.047
     - 766.5 ns
     - 267.5 ns
     - 0.79%
     - 1.55%
     - 1.02%
   * - fs, 27 C, 1.2 V
     - 0.2%
     - 8.64 uA
     - 0.61 nA
     - 8.10 uA
     - 1.23 uA
     - 0.70 nA
     - 0.376
     - 0.056
     - 771.5 ns
     - 269.5 ns
     - 1.44%
     - 1.30%
     - 1.08%

Every row holds at every crossing. The start-up rows are the lowest of 10 samples (the injector the highest), and the startup bench runs at code 0, where the core current is lowest. The lowest output after a ramp includes iptat, which is the lowest at the cold crossing (7.99 uA at ff, -40 C, 1.32 V, against its nominal 7.77 uA at -40 C). The row that bounds the untrimmed error at 5% binds at tt alone, so the run's summary marks it missed at each crossing where the error is above 5%, where only the 30% row applies. The standby current row binds at tt alone as well: on the compact floorplan the crossings read up to 46.8 uA (ff, -40 C, 1.32 V), and 43.4 uA at ss MOS with rsil bcs. The row that bounds iptat's value at 12% binds at tt alone too, and the summary marks it missed at the crossings on the slow and fast corners, where only the 20% row applies.

The slowest wake-up from deep power-down is 992.5 ns, at ss, 85 C and 1.08 V, where ready still follows the last output by 510.3 ns. The slowest wake-up from standby is 328.5 ns at the same crossing. iptat settles last in the wake from deep power-down at the sign-off corners. The PTAT rows hold with the most room at the skewed crossings, since iptat's value follows rppd, whose extremes the slow and fast corners carry.

The two process crossings bracket the trim reach: ss MOS with rsil bcs leaves the outputs 18.2% high at code 16 and ff MOS with rsil wcs 13.7% low, inside the range that codes 0 and 31 cover at typical (about -18% and +24%).
