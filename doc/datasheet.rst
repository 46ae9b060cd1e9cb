Krevo bias macro datasheet
==========================

Krevo supplies four 10 uA sinks and two 10 uA sources from a 1.2 V analog supply (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2. A five-bit code trims every output at once, and the macro wakes from power-down to within 1% in under 0.9 us at any code and corner. A small controller, krevo_ctrl, runs in the radio's digital domain from the 32 MHz reference, drives the power-down, trim and test pins, and raises ready 1.5 us after it releases power-down. A real-number model of the macro lets you simulate the radio's digital side without transistors.

Each figure in this datasheet names its source (extracted layout, schematic or model) and the run that made it. Unless a figure says otherwise, it comes from ``signoff run signoff/krevo.toml`` on 2026-12-25 (the run that ``make test`` makes), on the drawn and extracted macro.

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

Controller
----------

krevo_ctrl (rtl/krevo_ctrl.sv) is synthesisable SystemVerilog. It runs on vddd from the radio's 32 MHz reference and takes every input in that domain except wake_req and rst_n, which it synchronises.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released on the second clock edge after it rises
   * - wake_req
     - input
     - asynchronous wake request, two-flop synchroniser
   * - trim_load
     - input
     - copies trim_value into the trim register on a clock edge
   * - trim_value[4:0]
     - input
     - code for the trim register
   * - test_mode
     - input
     - drives test_en one clock edge later
   * - pd_n
     - output
     - to the macro's pd_n
   * - ready
     - output
     - high once WAKE_CYCLES edges have passed with pd_n high
   * - trim[4:0]
     - output
     - to the macro's trim4..trim0
   * - test_en
     - output
     - to the macro's test_en

.. list-table::
   :header-rows: 1

   * - Register or parameter
     - Reset
     - Function
   * - trim register
     - 16
     - holds the code, loaded by trim_load
   * - wake count
     - 0
     - counts clock edges with pd_n high, cleared when the request is withdrawn
   * - WAKE_CYCLES
     - 48
     - edges from pd_n to ready (1.5 us at 32 MHz)

Reset holds pd_n, ready and test_en low and sets the trim register to 16. The logic bench (``bench/logic.tcl``) checks the controller around the real-number model with each corner's parameters, and a reset test in Icarus counts unknown outputs after reset. Both report zero: no failed check and no unknown output (``signoff run signoff/krevo.toml``, logic rows).

The controller goes through the kit's stock OpenROAD flow (``flow/run.tcl``) at 32 MHz with the slow and fast Liberty corners and a 5% derate. It routes with no violation, and its worst setup slack is 15.27 ns (slow) and its worst hold slack 0.097 ns (fast) (``signoff run signoff/krevo.toml``, flow rows).

The controller's clock keeps running in power-down, so that the synchroniser can see a wake request. Its current is drawn from vddd, never from the macro's vdd, whose power-down row it would otherwise break. OpenSTA's ``report_power`` on the routed controller, with the clock at 32 MHz, wake_req low and the other inputs static, gives 38.8 uA at the fast Liberty corner (1.32 V, -40 C) and 31.1 uA at the slow one (1.08 V, 125 C) (flow bench, same run). The power trace of that report adds each flop's unconditional clock-pin power to its state-dependent power, so read these figures as an upper bound. Budget your vddd supply for them, apart from the vdd figures below.

Wake-up sequence
----------------

#. Hold wake_req low. The controller holds pd_n low, every bias gate of the macro is clamped, and vdd draws 0.167 uA at ff, 1.32 V and 85 C (extracted layout).
#. Load the trim code with trim_load, or keep the reset value 16. The code can be loaded with the macro powered down or enabled, and it takes effect at once.
#. Raise wake_req. pd_n rises on the third clock edge after the request, once the synchroniser has passed it, 63 to 94 ns later at 32 MHz.
#. The start-up injector pulls vpg down, the core starts, and the injector turns itself off once the core conducts. Every output is within 1% of its final value no more than 875.5 ns after pd_n rises, at any code and corner (table below).
#. ready rises 48 clock edges (1.5 us) after pd_n. At that moment every output has been settled to 1% for at least 620.2 ns at every corner.
#. Lower wake_req to power down. pd_n and ready fall together on the third clock edge after the request falls, and the count is cleared, so a later request counts the full 48 edges again. The macro also returns to power-down cleanly from a wake aborted within 80 ns of its release.

.. image:: wakeup.png

The timing diagram comes from ``make plots`` (doc/plots.tcl) on the schematic at typical, with the controller in Icarus through ngspice's d_cosim, as in the wakeup bench. At typical and code 16 the outputs overshoot by about 3.5% before they settle.

The wakeup bench runs the same sequence on the extracted macro with the controller in the loop, in one transient with a wake-up at each of codes 16, 0 and 31, each loaded through the controller. The settle time counts from the rising edge of pd_n at the macro's pin, and the margin from the last output to settle until ready rises. The figures come from ``signoff sim signoff/krevo.toml wakeup --corner C`` with the released controller build, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, code 0
     - Settle, code 31
     - Settle, code 16
     - ready after the last output settles
   * - tt
     - 819.5 ns
     - 635.5 ns
     - 743.5 ns
     - 678.5 ns
   * - slow
     - 875.5 ns
     - 725.5 ns
     - 808.0 ns
     - 620.2 ns
   * - fast
     - 712.5 ns
     - 483.5 ns
     - 565.5 ns
     - 782.8 ns

The wake time scales with the core current, so code 0 is the slowest. The specification bounds it at 1.5 us, and its stretch goal of 0.5 us is not met on the extracted macro, whose wiring adds about 165 ns against the schematic.

Trim procedure
--------------

The trim is made once, at 27 C and 1.2 V, with the outputs loaded at their specified levels. trim/trim.tcl holds the production search, ``krevo::trim::search``, which takes a command that sets a code and returns the itest reading in uA.

#. Raise test_mode, so that test_en turns on the itest replica.
#. For each code that the search asks for, load it with trim_value and trim_load, wait for the outputs to settle, and read itest.
#. The search sets the bits from trim4 down and keeps each bit while itest stays at or below 10 uA. It then reads the neighbouring code and keeps whichever of the last two lies nearer 10 uA. It takes six readings at most.
#. Load the chosen code and lower test_mode.

The search stops with an error when a reading is not a finite number between 2 and 20 uA, or when the chosen code is more than one step from 10 uA, which marks a part outside the trim reach.

At typical, code 16 gives 9.97 uA, code 0 gives 8.25 uA and code 31 gives 12.30 uA (schematic, ``make plots``), a reach of -17.2% to +23.4%. The largest step is 1.59% (code 23 to 24), so a trimmed part lies within about 0.8% of 10 uA before mismatch between itest and the outputs. The model bench measures how evenly the steps are spaced: no step departs from the mean step by more than 0.24 LSB at any corner (model fit on the extracted macro, ``trim_dnl`` row). The reach covers ss MOS with rsil bcs (18.0% low at code 16) and ff MOS with rsil wcs (13.7% high), as doc/crossings.rst reports.

.. image:: trim_codes.png

Characteristics
---------------

The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). Every figure in the table comes from ``signoff run signoff/krevo.toml`` on 2026-12-25, on the extracted macro and leaves, split by corner from that run's own folders. Matching runs at tt alone and the power-down current at fast alone, as the specification asks. A blank cell was not run.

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
   * - Largest trim step departure
     - from the model's fitted segment shares
     - 0.16 LSB
     - 0.14 LSB
     - 0.24 LSB
     - 0.5 LSB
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
   * - Enabled supply current into vdd
     - code 16, sourced current included
     - 119.4 uA
     - 102.9 uA
     - 139.9 uA
     - 190 uA at tt
   * - Power-down supply current into vdd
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
   * - Model against transistors, trimmed
     - each trimmed by the search, 1.14 and 1.26 V at 0 and 60 C
     - 0.06%
     - 0.39%
     - 1.31%
     - 3%
   * - Model against transistors, other codes
     - codes 7, 13, 22 and 31 at supplies and temperatures off the fit
     - 0.46%
     - 0.39%
     - 0.46%
     - 3%

The wake-up figures are in the table under Wake-up sequence, and the controller's in its own section. Without mismatch, the schematic figures lie within 0.1% of these, and the mismatch figures differ by the draws, as README.md explains.

The specification's supply row counts the current into vdd alone. The controller's clock current on vddd (up to 38.8 uA, see Controller) is not part of it.

Real-number model
-----------------

model/krevo_bias.sv is a SystemVerilog real-number model of the macro for the radio's digital simulations. It has the macro's pins, with vdd and the temperature as real inputs and every output as a real current in amperes. Its equations follow the circuit:

.. code-block:: text

   core(code) = core_ua / (1 - sum of trim_g[b] over the set bits b of code)
   I_k        = core(code) * ratio_k * (1 + supply1_k dV + supply2_k dV^2)
                                     * (1 + temp1_k dT + temp2_k dT^2) * 1e-6
   t_wake     = wake_ns * core(16) / core(code)

Here dV is vdd less 1.2 V and dT the temperature less 27 C. Each set bit shorts its segment and removes its share of the array's resistance at code 0, and the core current goes as the array's conductance. Every output is 0 while pd_n is low and steps to its value t_wake after pd_n rises. itest is on only while test_en is high.

The model reads its parameters from a file of "name value" lines, given with ``+krevo_params=FILE``. It stops with ``$fatal`` when the file is missing or when any parameter is missing, repeated, unknown or not a finite number. model/ holds the parameter files of the three corners, which ``make model-params`` copied from model bench runs on the extracted leaves and macro on 2026-12-25. The table gives a few of them, and the model bench in ``signoff run signoff/krevo.toml`` fits the same values again. The ratios are against the core current, read in the array's pin.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - core current at code 0 (core_ua)
     - 8.683 uA
     - 7.506 uA
     - 10.256 uA
   * - MSB share (trim_g4)
     - 0.1697
     - 0.1677
     - 0.1720
   * - sink ratio (ratio_isink0)
     - 0.9531
     - 0.9437
     - 0.9625
   * - source ratio (ratio_isource0)
     - 0.9539
     - 0.9442
     - 0.9635
   * - sink supply slope (supply1_isink0)
     - 0.068 /V
     - 0.073 /V
     - 0.065 /V
   * - sink temperature slope (temp1_isink0)
     - -359 ppm/K
     - -209 ppm/K
     - -504 ppm/K
   * - wake time at code 16 (wake_ns)
     - 745.9 ns
     - 809.9 ns
     - 570.9 ns

The model bench (bench/model.tcl) fits the parameters at the corner that it runs at. It reads ten operating points of the extracted leaves: codes 0, 1, 2, 4, 8 and 16 at 27 C and 1.2 V, and code 16 at 1.08 and 1.32 V and at -40 and 85 C, with vddd at 1.2 V. The wake time is the settle time to 1% at code 16 in a transient of the whole extracted macro with pd_n from a source. The bench then trims the transistors and the model with the same search and compares their trimmed outputs at 1.14 and 1.26 V and at 0 and 60 C, points that the fit never read. The model row in the table above is the worst difference of the six outputs.

The model leaves out the following:

- noise of every kind
- mismatch: outputs of one kind carry the same current, and the fit runs without mismatch
- the settling shape: the outputs step to their value at t_wake, with no slewing and no overshoot (the transistors overshoot by about 3.5% at typical)
- vddd, which the fit holds at 1.2 V (the level shifters make the outputs nearly independent of it), and the supply currents
- cross terms between supply, temperature and code, beyond what the product of the three factors gives
- anything outside 1.08 to 1.32 V and -40 to 85 C, where no point was fitted

Its wake time is the transistors' own at code 16 and the corner of its parameter file. At other codes it scales the time by the core current, which the transistors follow only in part. Against the wakeup bench on the extracted macro it lies within 1% at code 16. At code 0 it runs from 3% short to 11% long (898, 973 and 689 ns against 819.5, 875.5 and 712.5 ns at tt, slow and fast), and at code 31 it is 5% to 9% short (604, 658 and 461 ns against 635.5, 725.5 and 483.5 ns). Use it to sequence the radio, and use the transistor figures under Wake-up sequence for timing margins.

Typical curves
--------------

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

Every leaf and the top pass the kit's DRC and LVS in their own configurations (``signoff run signoff/krevo_bias.toml`` and each leaf's configuration, 2026-12-25). The project's own rule measure finds every N+ area within 8.74 um of a substrate tie (LU.b asks 20 um) and no wide-metal spacing below its rule, with 0.005 um of margin at the closest point.
