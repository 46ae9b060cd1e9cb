Krevo bias macro datasheet
==========================

Krevo supplies four 10 uA sinks and two 10 uA sources from a 1.2 V analog supply (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2. A five-bit code trims every output at once. The macro has two sleep modes: deep power-down, which draws under 0.2 uA and wakes to within 1% in under 0.9 us at the sign-off corners (980.5 ns at worst, at ss, 85 C and 1.08 V, ``make crossings``), and standby, which keeps the core running on about 34 uA and wakes in under 0.27 us. A small controller, krevo_ctrl, runs in the radio's digital domain from the 32 MHz reference, drives the power-down, standby, trim and test pins, and raises ready 1.5 us after it releases deep power-down, or 0.5 us after it releases standby. A real-number model of the macro lets you simulate the radio's digital side without transistors.

Each figure in this datasheet names its source (extracted layout, schematic or model) and the run that made it. Unless a figure says otherwise, it comes from ``signoff run signoff/krevo.toml`` on 2026-12-26 (the run that ``make test`` makes, in ``bash .ci/run``), on the drawn and extracted macro.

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
     - high enables the macro, low puts it in standby or deep power-down
   * - standby
     - input
     - vddd
     - with pd_n low, high selects standby and low deep power-down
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

The digital pins come from the radio's vddd domain, which can sit up to 0.24 V below vdd. The pd_n, standby and test_en input stages and the trim bits' level shifters take these levels on vdd. None of them draws static current with its input low, and the test_en stage draws none in power-down whatever level test_en holds. A high input at vddd 0.24 V below vdd leaves its stage's PMOS slightly on: the whole input leaf draws 46 nA in standby at fast (``signoff run signoff/krevo_inputs.toml``, 2026-12-26). An unpowered digital domain leaves pd_n and standby low, so the macro stays in deep power-down.

Modes
-----

.. list-table::
   :header-rows: 1

   * - pd_n
     - standby
     - Mode
     - What runs
     - Supply current into vdd
     - Wake-up to 1%
   * - high
     - either
     - enabled
     - everything, every output on
     - 119.3 uA at tt, code 16
     -
   * - low
     - low
     - deep power-down
     - nothing, every bias gate clamped
     - 0.173 uA at ff, 1.32 V, 85 C
     - 829.5 ns at the sign-off corners, 980.5 ns at the crossings
   * - low
     - high
     - standby
     - the core, the trim array with its level shifters, the start-up cell, and the generator's copies that load the core; the generator's lines and the bank are clamped and every output is off
     - 34.4 uA at tt, 30.0 uA at slow, 40.2 uA at fast, code 16
     - 262.5 ns at the sign-off corners, 321.5 ns at the crossings

Inside the macro, the input stage derives two power-down signals: pd, high in both sleep modes, which clamps the generator's lines, the bank and the test_en gate, and pdd, high only in deep power-down, which stops the core, the trim array's level shifters and the start-up cell. In standby the bank also holds each sink's cascode source at vdd, so that the sinks pass no mirror leakage (at most 0.93 nA an output at fast).

Standby can be raised or lowered at any time. Raised in deep power-down, it starts the core through the start-up cell: 3 us later the core carries at least 7.62 uA in every sample and corner, while every output stays under 0.93 nA (standby_start rows). Lowered in standby, it returns the macro to deep power-down, where the power-down current applies again: 0.170 uA at fast after that entry (powerdown bench, whose fourth entry comes from standby). A code can be loaded in standby, and the controller counts a wake as short only once the core has run on that code for CORE_CYCLES edges (1.5 us).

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
   * - standby_mode
     - input
     - drives standby one clock edge later
   * - pd_n
     - output
     - to the macro's pd_n
   * - ready
     - output
     - high once WAKE_CYCLES edges, or STANDBY_CYCLES after a short wake, have passed with pd_n high
   * - trim[4:0]
     - output
     - to the macro's trim4..trim0
   * - test_en
     - output
     - to the macro's test_en
   * - standby
     - output
     - to the macro's standby

.. list-table::
   :header-rows: 1

   * - Register or parameter
     - Reset
     - Function
   * - trim register
     - 16
     - holds the code, loaded by trim_load
   * - standby register
     - 0
     - follows standby_mode
   * - wake count
     - 0
     - counts clock edges with pd_n high, cleared when the request is withdrawn
   * - core count
     - 0
     - counts clock edges with the core running (pd_n or standby high), up to CORE_CYCLES; cleared in deep power-down and by trim_load
   * - WAKE_CYCLES
     - 48
     - edges from pd_n to ready after a wake from deep power-down (1.5 us at 32 MHz)
   * - STANDBY_CYCLES
     - 16
     - edges from pd_n to ready after a short wake (0.5 us at 32 MHz)
   * - CORE_CYCLES
     - 48
     - edges the core must have run on its present code for a wake to be short

A wake is short when, on the edge where pd_n rises, the core count has reached CORE_CYCLES. Reset holds pd_n, ready, test_en and standby low and sets the trim register to 16. The logic bench (``bench/logic.tcl``) checks the controller around the real-number model with each corner's parameters, and a reset test in Icarus counts unknown outputs after reset. Both report zero: no failed check and no unknown output (``signoff run signoff/krevo.toml``, logic rows).

The controller goes through the kit's stock OpenROAD flow (``flow/run.tcl``) at 32 MHz with the slow and fast Liberty corners and a 5% derate. It routes with no violation, and its worst setup slack is 15.27 ns (slow) and its worst hold slack 0.109 ns (fast) (``signoff run signoff/krevo.toml``, flow rows).

The controller's clock keeps running in power-down, so that the synchroniser can see a wake request. Its current is drawn from vddd, never from the macro's vdd, whose power-down row it would otherwise break. OpenSTA's ``report_power`` on the routed controller, with the clock at 32 MHz, wake_req low and the other inputs static, gives 52.4 uA at the fast Liberty corner (1.32 V, -40 C) and 42.0 uA at the slow one (1.08 V, 125 C) (flow bench, same run). The power trace of that report adds each flop's unconditional clock-pin power to its state-dependent power, so read these figures as an upper bound. Budget your vddd supply for them, apart from the vdd figures below.

Wake-up sequence
----------------

#. Hold wake_req and standby_mode low. The controller holds pd_n and standby low, every bias gate of the macro is clamped, and vdd draws 0.173 uA at ff, 1.32 V and 85 C (extracted layout).
#. Load the trim code with trim_load, or keep the reset value 16. The code can be loaded with the macro powered down or enabled, and it takes effect at once.
#. Raise wake_req. pd_n rises on the third clock edge after the request, once the synchroniser has passed it, 63 to 94 ns later at 32 MHz.
#. The start-up injector pulls vpg down, the core starts, and the injector turns itself off once the core conducts. Every output is within 1% of its final value no more than 829.5 ns after pd_n rises, at any code and sign-off corner (table below).
#. ready rises 48 clock edges (1.5 us) after pd_n. At that moment every output has been settled to 1% for at least 670.5 ns at every corner.
#. Lower wake_req to power down. pd_n and ready fall together on the third clock edge after the request falls, and the count is cleared, so a later request counts the full 48 edges again. The macro also returns to power-down cleanly from a wake aborted within 80 ns of its release.

.. image:: wakeup.png

The timing diagram comes from ``make plots`` (doc/plots.tcl) on the schematic at typical, with the controller in Icarus through ngspice's d_cosim, as in the wakeup bench. At typical and code 16 the outputs overshoot by about 3.5% before they settle.

The wakeup bench runs the same sequence on the extracted macro with the controller in the loop, in one transient with a wake-up at each of codes 16, 0 and 31, each loaded through the controller in power-down. The settle time counts from the rising edge of pd_n at the macro's pin, and the margin from the last output to settle until ready rises. The figures come from ``signoff sim signoff/krevo.toml wakeup --corner C`` on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, code 0
     - Settle, code 31
     - Settle, code 16
     - ready after the last output settles
   * - tt
     - 758.5 ns
     - 483.5 ns
     - 670.5 ns
     - 740.5 ns
   * - slow
     - 829.5 ns
     - 668.5 ns
     - 760.5 ns
     - 670.5 ns
   * - fast
     - 488.5 ns
     - 569.5 ns
     - 490.5 ns
     - 926.5 ns

The wake time follows the core current, so code 0 is the slowest at tt and slow. At fast, code 31 is the slowest. The specification bounds the wake-up at 1.5 us, and its stretch goal of 0.5 us is not met from deep power-down. Standby is the mode for short sleeps.

The crossings in doc/crossings.rst run the same bench where the specification's ranges reach past the sign-off corners. The slowest is 980.5 ns at ss, 85 C and 1.08 V with code 31, where ready still follows the last output by 514.9 ns (``make crossings``, 2026-12-26). From standby the slowest is 321.5 ns, at the same crossing.

Standby sequence
----------------

#. Raise standby_mode while the macro sleeps. The controller raises standby one clock edge later, the start-up cell starts the core, and vdd draws 34.4 uA at tt (30.0 uA at slow, 40.2 uA at fast, code 16, extracted layout, standby bench in the table below). Every output stays off.
#. Load a new code, if needed, at least 1.5 us before the next wake, so that the core has settled on it. The controller checks this with its core count, and otherwise raises ready only after the full 48 edges.
#. Raise wake_req. pd_n rises as from deep power-down, the generator and the bank are released, and every output is within 1% no more than 262.5 ns later at any code and sign-off corner.
#. ready rises 16 clock edges (0.5 us) after pd_n. At that moment every output has been settled to 1% for at least 237.5 ns.
#. Lower wake_req to return to standby, or lower standby_mode as well to enter deep power-down.

.. image:: standby.png

The timing diagram comes from ``make plots`` on the schematic at typical, as the wake-up diagram does. standby_mode rises at 0.2 us, and the supply current settles at the standby level once the core runs. The first request at 2 us and the second at 5 us each wake from standby, and ready follows pd_n by 0.5 us.

The standby bench runs this sequence on the extracted macro with the controller in the loop: standby from 0.2 us, a wake at code 16, codes 0 and 31 each loaded in standby 1.7 us before its wake, then a wake aborted about 80 ns after pd_n rises and a full wake 1.5 us later. The figures come from ``signoff sim signoff/krevo.toml standby --corner C`` on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, code 16
     - Settle, code 0
     - Settle, code 31
     - Settle after the abort, code 31
     - ready after the last output settles
     - Supply current in standby, code 16
   * - tt
     - 234.5 ns
     - 261.5 ns
     - 207.5 ns
     - 207.5 ns
     - 238.5 ns
     - 34.4 uA
   * - slow
     - 225.5 ns
     - 256.5 ns
     - 200.5 ns
     - 200.5 ns
     - 243.5 ns
     - 30.0 uA
   * - fast
     - 236.5 ns
     - 262.5 ns
     - 210.5 ns
     - 210.5 ns
     - 237.5 ns
     - 40.2 uA

The project's rows bound the standby wake at 500 ns at every corner and the standby current at 40 uA at tt, and both hold. The stretch goal of 250 ns is missed by up to 12.5 ns, at code 0. After the aborted wake the standby current returns to within 0.003% of its level before it.

Trim procedure
--------------

The trim is made once, at 27 C and 1.2 V, with the outputs loaded at their specified levels. trim/trim.tcl holds the production search, ``krevo::trim::search``, which takes a command that sets a code and returns the itest reading in uA.

#. Raise test_mode, so that test_en turns on the itest replica.
#. For each code that the search asks for, load it with trim_value and trim_load, wait for the outputs to settle, and read itest.
#. The search sets the bits from trim4 down and keeps each bit while itest stays at or below 10 uA. It then reads the neighbouring code and keeps whichever of the last two lies nearer 10 uA. It takes six readings at most.
#. Load the chosen code and lower test_mode.

The search stops with an error when a reading is not a finite number between 2 and 20 uA, or when the chosen code is more than one step from 10 uA, which marks a part outside the trim reach.

At typical, code 16 gives 9.97 uA, code 0 gives 8.25 uA and code 31 gives 12.30 uA (schematic, ``make plots``), a reach of -17.2% to +23.4%. The largest step is 1.59% (code 23 to 24), so a trimmed part lies within about 0.8% of 10 uA before mismatch between itest and the outputs. The model bench measures how evenly the steps are spaced: no step departs from the mean step by more than 0.24 LSB at any corner (model fit on the extracted macro, ``trim_dnl`` row). The reach covers ss MOS with rsil bcs (18.2% low at code 16) and ff MOS with rsil wcs (13.7% high), as doc/crossings.rst reports.

.. image:: trim_codes.png

Characteristics
---------------

The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). Every figure in the table comes from ``signoff run signoff/krevo.toml`` on 2026-12-26, on the extracted macro and leaves, split by corner from that run's own folders. Matching runs at tt alone and the power-down current at fast alone, as the specification asks, and the standby current is bounded at tt, as the enabled current is. A run of the match bench with 60 samples (``signoff sim signoff/krevo.toml match --corner tt --samples 60``, 2026-12-26) gives a sigma of 0.48% for the sinks and 0.39% for the sources, so the 0.5% stretch goal holds over 60 samples as well as over the 30 that the sign-off draws. A blank cell was not run.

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
     - 0.29%
     - 14.36%
     - 17.46%
     - 5% at tt, 30%
   * - Trimmed output error
     - trimmed at 27 C and 1.2 V; 30 samples at tt, 10 at slow and fast
     - 1.97%
     - 1.44%
     - 1.27%
     - 3%
   * - Trimmed output error over supply and temperature
     - trimmed at 27 C and 1.2 V, then -40 to 85 C, 1.08 to 1.32 V
     - 3.90%
     - 4.12%
     - 5.08%
     - 12%
   * - Output movement over supply
     - 1.08 to 1.32 V, codes 16 and 31
     - 2.05%
     - 2.47%
     - 2.05%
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
     - 0.46%
     -
     -
     - 1%
   * - Enabled supply current into vdd
     - code 16, sourced current included
     - 119.3 uA
     - 102.9 uA
     - 139.7 uA
     - 190 uA at tt
   * - Power-down supply current into vdd
     - worst of four entries into deep power-down
     -
     -
     - 0.173 uA
     - 0.5 uA at fast
   * - Standby supply current into vdd
     - code 16, from a transient
     - 34.4 uA
     - 30.0 uA
     - 40.2 uA
     - 40 uA at tt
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
     - 9.94 uA
     - at least 5 uA
   * - Injector current once released
     - 1 us and 1 ms ramps, code 0, 10 samples, highest
     - 0.28 nA
     - 0.0004 nA
     - 15.6 nA
     - 100 nA
   * - Lowest output after a supply ramp
     - 1 us and 1 ms ramps, code 0, 10 samples
     - 8.07 uA
     - 6.85 uA
     - 9.58 uA
     - at least 5 uA
   * - Core current in standby
     - 3 us after standby rises in deep power-down, and after a 1 us ramp in standby, 10 samples, lowest
     - 8.62 uA
     - 7.62 uA
     - 9.94 uA
     - at least 5 uA
   * - Outputs in standby
     - the same two starts, highest output, 10 samples
     - 0.09 nA
     - 0.46 nA
     - 0.93 nA
     - 10 nA
   * - Injector current in standby
     - the same two starts, 10 samples, highest
     - 0.28 nA
     - 0.0004 nA
     - 15.6 nA
     - 100 nA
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

The wake-up figures are in the tables under Wake-up sequence and Standby sequence, and the controller's in its own section.

The specification's supply row counts the current into vdd alone. The controller's clock current on vddd (up to 52.4 uA, see Controller) is not part of it.

Real-number model
-----------------

model/krevo_bias.sv is a SystemVerilog real-number model of the macro for the radio's digital simulations. It has the macro's pins, standby included, with vdd and the temperature as real inputs and every output as a real current in amperes. Its equations follow the circuit:

.. code-block:: text

   core(code) = core_ua / (1 - sum of trim_g[b] over the set bits b of code)
   I_k        = core(code) * ratio_k * (1 + supply1_k dV + supply2_k dV^2)
                                     * (1 + temp1_k dT + temp2_k dT^2) * 1e-6
   t_wake     = wake_ns * core(16) / core(code)            after deep power-down
   t_standby  = standby_wake_ns * core(16) / core(code)    after a short wake

Here dV is vdd less 1.2 V and dT the temperature less 27 C. Each set bit shorts its segment and removes its share of the array's resistance at code 0, and the core current goes as the array's conductance. Every output is 0 while pd_n is low and steps to its value t_wake after pd_n rises, or t_standby after it rises from standby on a core that has run on its present code for at least t_wake. itest is on only while test_en is high.

The model reads its parameters from a file of "name value" lines, given with ``+krevo_params=FILE``. It stops with ``$fatal`` when the file is missing or when any parameter is missing, repeated, unknown or not a finite number. model/ holds the parameter files of the three corners, which ``make model-params`` copied from model bench runs on the extracted leaves and macro on 2026-12-26. The table gives a few of them, and the model bench in ``signoff run signoff/krevo.toml`` fits the same values again. The ratios are against the core current, read in the array's pin.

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
     - 0.1719
   * - sink ratio (ratio_isink0)
     - 0.9534
     - 0.9447
     - 0.9619
   * - source ratio (ratio_isource0)
     - 0.9542
     - 0.9452
     - 0.9629
   * - sink supply slope (supply1_isink0)
     - 0.068 /V
     - 0.072 /V
     - 0.065 /V
   * - sink temperature slope (temp1_isink0)
     - -367 ppm/K
     - -219 ppm/K
     - -512 ppm/K
   * - wake time at code 16 (wake_ns)
     - 671.9 ns
     - 758.9 ns
     - 486.9 ns
   * - standby wake time at code 16 (standby_wake_ns)
     - 233.9 ns
     - 223.9 ns
     - 235.9 ns

The model bench (bench/model.tcl) fits the parameters at the corner that it runs at. It reads ten operating points of the extracted leaves: codes 0, 1, 2, 4, 8 and 16 at 27 C and 1.2 V, and code 16 at 1.08 and 1.32 V and at -40 and 85 C, with vddd at 1.2 V. The wake time is the settle time to 1% at code 16 in a transient of the whole extracted macro with pd_n from a source, and the standby wake time the same after a wake from standby, from a second transient that also wakes at codes 0 and 31 for the comparison below. The bench then trims the transistors and the model with the same search and compares their trimmed outputs at 1.14 and 1.26 V and at 0 and 60 C, points that the fit never read. The model row in the table above is the worst difference of the six outputs.

The model leaves out the following:

- noise of every kind
- mismatch: outputs of one kind carry the same current, and the fit runs without mismatch
- the settling shape: the outputs step to their value at t_wake, with no slewing and no overshoot (the transistors overshoot by about 3.5% at typical)
- vddd, which the fit holds at 1.2 V (the level shifters make the outputs nearly independent of it), and the supply currents
- cross terms between supply, temperature and code, beyond what the product of the three factors gives
- anything outside 1.08 to 1.32 V and -40 to 85 C, where no point was fitted

Its wake times are the transistors' own at code 16 and the corner of its parameter file. At other codes it scales them by the core current, which the transistors follow only in part. Against the wakeup bench on the extracted macro it lies within 1% at code 16. At code 0 it is 7% to 20% long (809, 912 and 588 ns against 758.5, 829.5 and 488.5 ns at tt, slow and fast), and at code 31 it runs from 13% long at tt to 31% short at fast (545, 617 and 394 ns against 483.5, 668.5 and 569.5 ns). The standby wake hardly depends on the code in the transistors, so there the scaling is off by more: the model bench puts the model 5.1% to 8.8% long at code 0 and 19.6% to 20.5% short at code 31 against the extracted macro at the three corners (``make model-params``, 2026-12-26). Use the model to sequence the radio, and use the transistor figures under Wake-up sequence and Standby sequence for timing margins.

Typical curves
--------------

At typical and code 16 the untrimmed output falls steadily with temperature, from 10.28 uA at -40 C to 9.80 uA at 85 C, and it rises with the supply by 1.5% to 2.0% from 1.08 to 1.32 V, depending on the temperature (schematic, ``make plots``).

.. image:: current_temperature.png

.. image:: current_supply.png

The plots come from ``make plots`` (doc/plots.tcl), which runs ngspice on the schematic netlists at the typical corner.

Layout
------

The macro is 485.1 um by 240.8 um (116,805 um2, bounding box). The areas below and the rule figures come from ``signoff run signoff/krevo_bias.toml`` on 2026-12-26, on the drawn layout. The leaves are stacked, the output bank at the bottom and the input stages at the top, with a routing channel between each two, and every pin leaves on a column at the left edge, where the macro's pins are labelled at the top. The leaves take 34,032 um2 together, and the floorplan has not been compacted yet.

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
     - 12,526 um2
     - common-centroid sink and source rows with cascodes and dummies, standby pull-ups
   * - krevo_casgen
     - 3,276 um2
     - vpd copies beside their diode, cascode bias diodes, the standby copies
   * - krevo_startup
     - 563 um2
     - sense copy, pull-up, injector
   * - krevo_inputs
     - 334 um2
     - pd_n, standby and test_en stages

Every leaf and the top pass the kit's DRC and LVS in their own configurations (``signoff run signoff/krevo_bias.toml`` and each leaf's configuration, 2026-12-26). The project's own rule measure finds every N+ area within 8.74 um of a substrate tie (LU.b asks 20 um) and no wide-metal spacing below its rule, with 0.005 um of margin at the closest point.
