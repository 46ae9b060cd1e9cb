Krevo bias macro datasheet
==========================

Krevo supplies four 10 uA sinks and two 10 uA sources from a 1.2 V analog supply (1.08 to 1.32 V, -40 to 85 C) on IHP SG13G2, and a seventh sink, iptat, proportional to absolute temperature for the VCO. A five-bit code trims the six outputs at once, and iptat is untrimmed. The macro has two sleep modes: deep power-down, which draws under 0.25 uA and wakes to within 1% in under 0.85 us at the sign-off corners (992.5 ns at worst, at ss, 85 C and 1.08 V, ``tclsh crossings/run.tcl``), and standby, which keeps the core and the PTAT loop running on about 37 uA and wakes in under 0.27 us. A small controller, krevo_ctrl, runs in the radio's digital domain from the 32 MHz reference, drives the power-down, standby, trim and test pins, and raises ready 1.5 us after it releases deep power-down, or 0.5 us after it releases standby. A real-number model of the macro lets you simulate the radio's digital side without transistors.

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
   * - iptat
     - output
     - pin at 0.5 V
     - sink proportional to absolute temperature for the VCO, 10 uA at 27 C, untrimmed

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
     - 125.9 uA at tt, code 16
     -
   * - low
     - low
     - deep power-down
     - nothing, every bias gate clamped
     - 0.219 uA at ff, 1.32 V, 85 C
     - 835.5 ns at the sign-off corners, 992.5 ns at the crossings
   * - low
     - high
     - standby
     - the core, the trim array with its level shifters, the start-up cell, the generator's copies that load the core, and the PTAT loop with its start-up cell; the generator's lines, the bank and the PTAT output are clamped and every output is off
     - 37.2 uA at tt, 32.0 uA at slow, 43.9 uA at fast, code 16
     - 268.5 ns at the sign-off corners, 328.5 ns at the crossings

Inside the macro, the input stage derives two power-down signals: pd, high in both sleep modes, which clamps the generator's lines, the bank and the test_en gate, and pdd, high only in deep power-down, which stops the core, the trim array's level shifters, the PTAT loop and both start-up cells. pd also cuts the PTAT output's branch, so iptat is off in both sleep modes. In standby the bank also holds each sink's cascode source at vdd, so that the sinks pass no mirror leakage (at most 0.93 nA an output at fast).

Standby can be raised or lowered at any time. Raised in deep power-down, it starts the core and the PTAT loop through their start-up cells: 3 us later the core carries at least 7.62 uA and the PTAT loop at least 0.856 uA in every sample and corner, while every output stays under 0.93 nA (standby_start rows). Lowered in standby, it returns the macro to deep power-down, where the power-down current applies again: 0.215 uA at fast after that entry (powerdown bench, whose fourth entry comes from standby). A code can be loaded in standby, and the controller counts a wake as short only once the core has run on that code for CORE_CYCLES edges (1.5 us).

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

#. Hold wake_req and standby_mode low. The controller holds pd_n and standby low, every bias gate of the macro is clamped, and vdd draws 0.219 uA at ff, 1.32 V and 85 C (extracted layout).
#. Load the trim code with trim_load, or keep the reset value 16. The code can be loaded with the macro powered down or enabled, and it takes effect at once.
#. Raise wake_req. pd_n rises on the third clock edge after the request, once the synchroniser has passed it, 63 to 94 ns later at 32 MHz.
#. The start-up injector pulls vpg down, the core starts, and the injector turns itself off once the core conducts. The PTAT loop starts the same way through its own start-up cell. Every output, iptat included, is within 1% of its final value no more than 835.5 ns after pd_n rises, at any code and sign-off corner (table below).
#. ready rises 48 clock edges (1.5 us) after pd_n. At that moment every output has been settled to 1% for at least 663.7 ns at every corner.
#. Lower wake_req to power down. pd_n and ready fall together on the third clock edge after the request falls, and the count is cleared, so a later request counts the full 48 edges again. The macro also returns to power-down cleanly from a wake aborted within 80 ns of its release.

.. image:: wakeup.png

The timing diagram comes from ``make plots`` (doc/plots.tcl) on the schematic at typical, with the controller in Icarus through ngspice's d_cosim, as in the wakeup bench. At typical and code 16 the six trimmed outputs overshoot by a few percent before they settle. After a wake from deep power-down, iptat first rises to several times its final value, since its loop starts with its output branch released, and then settles.

The wakeup bench runs the same sequence on the extracted macro with the controller in the loop, in one transient with a wake-up at each of codes 16, 0 and 31, each loaded through the controller in power-down. The settle time counts from the rising edge of pd_n at the macro's pin, and the margin from the last output to settle until ready rises. The figures come from ``signoff sim signoff/krevo.toml wakeup --corner C`` on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, code 0
     - Settle, code 31
     - Settle, code 16
     - ready after the last output settles
   * - tt
     - 770.5 ns
     - 770.5 ns
     - 769.5 ns
     - 724.9 ns
   * - slow
     - 835.5 ns
     - 835.5 ns
     - 835.5 ns
     - 663.7 ns
   * - fast
     - 709.5 ns
     - 709.5 ns
     - 709.5 ns
     - 785.8 ns

iptat is the last output to settle at every code and corner, since its loop runs on 1.25 uA and starts from its own clamp, so the three codes give the same figure. The six trimmed outputs settle earlier: 726.5 ns at tt (code 0) and 583.5 ns at fast (code 31), the slowest of the three codes, from a scratch copy of the sign-off's decks on the extracted macro with iptat left out of the settle, run with ngspice on 2026-12-26. The same copy at slow was stopped after 15 minutes at 0.29 us of its 18 us, so there is no six-output figure at slow. Before the floorplan was compacted and the PTAT output added, the six outputs settled in 758.5 ns at tt, 829.5 ns at slow and 569.5 ns at fast on the stacked macro (``signoff run signoff/krevo.toml`` of the standby release, 2026-12-26). The specification bounds the wake-up at 1.5 us, and its stretch goal of 0.5 us is not met from deep power-down. Standby is the mode for short sleeps.

The crossings in doc/crossings.rst run the same bench where the specification's ranges reach past the sign-off corners. The slowest is 992.5 ns at ss, 85 C and 1.08 V, where ready still follows the last output by 510.3 ns (``tclsh crossings/run.tcl wakeup standby ptat``, 2026-12-26, on the compact floorplan). From standby the slowest is 328.5 ns, at the same crossing.

Standby sequence
----------------

#. Raise standby_mode while the macro sleeps. The controller raises standby one clock edge later, the start-up cells start the core and the PTAT loop, and vdd draws 37.2 uA at tt (32.0 uA at slow, 43.9 uA at fast, code 16, extracted layout, standby bench in the table below). Every output stays off.
#. Load a new code, if needed, at least 1.5 us before the next wake, so that the core has settled on it. The controller checks this with its core count, and otherwise raises ready only after the full 48 edges.
#. Raise wake_req. pd_n rises as from deep power-down, the generator, the bank and the PTAT output are released, and every output is within 1% no more than 268.5 ns later at any code and sign-off corner.
#. ready rises 16 clock edges (0.5 us) after pd_n. At that moment every output has been settled to 1% for at least 231.5 ns.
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
     - 240.5 ns
     - 268.5 ns
     - 212.5 ns
     - 212.5 ns
     - 231.5 ns
     - 37.2 uA
   * - slow
     - 234.5 ns
     - 265.5 ns
     - 204.5 ns
     - 205.5 ns
     - 235.5 ns
     - 32.0 uA
   * - fast
     - 242.5 ns
     - 268.5 ns
     - 216.5 ns
     - 216.5 ns
     - 231.5 ns
     - 43.9 uA

The project's rows bound the standby wake at 500 ns at every corner and the standby current at 40 uA at tt, and both hold. The PTAT loop adds about 2.8 uA to the standby current at tt. The stretch goal of 250 ns is missed by up to 18.5 ns, at code 0. After the aborted wake the standby current returns to within 0.003% of its level before it.

Trim procedure
--------------

The trim is made once, at 27 C and 1.2 V, with the outputs loaded at their specified levels. trim/trim.tcl holds the production search, ``krevo::trim::search``, which takes a command that sets a code and returns the itest reading in uA.

#. Raise test_mode, so that test_en turns on the itest replica.
#. For each code that the search asks for, load it with trim_value and trim_load, wait for the outputs to settle, and read itest.
#. The search sets the bits from trim4 down and keeps each bit while itest stays at or below 10 uA. It then reads the neighbouring code and keeps whichever of the last two lies nearer 10 uA. It takes six readings at most.
#. Load the chosen code and lower test_mode.

The search stops with an error when a reading is not a finite number between 2 and 20 uA, or when the chosen code is more than one step from 10 uA, which marks a part outside the trim reach.

At typical, code 16 gives 9.97 uA, code 0 gives 8.25 uA and code 31 gives 12.30 uA (schematic, ``make plots``), a reach of -17.2% to +23.4%. The largest step is 1.59% (code 23 to 24), so a trimmed part lies within about 0.8% of 10 uA before mismatch between itest and the outputs. The model bench measures how evenly the steps are spaced: no step departs from the mean step by more than 0.24 LSB at any corner (model fit on the extracted macro, ``trim_dnl`` row). The reach covers ss MOS with rsil bcs (18.2% high at code 16) and ff MOS with rsil wcs (13.7% low), as doc/crossings.rst reports.

.. image:: trim_codes.png

Characteristics
---------------

The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). Every figure in the table comes from ``signoff run signoff/krevo.toml`` on 2026-12-26, on the extracted macro and leaves, split by corner from that run's own folders. Matching runs at tt alone and the power-down current at fast alone, as the specification asks, and the standby current is bounded at tt, as the enabled current is. On the 30 samples that the sign-off draws, the sink sigma is 0.517%, just over the 0.5% stretch goal, and the source sigma 0.400%. A run of the match bench with 60 samples (``signoff sim signoff/krevo.toml match --corner tt --samples 60``, 2026-12-26) gives 0.460% for the sinks and 0.462% for the sources, so the sink stretch goal is met over 60 samples and missed over the 30 of the sign-off. Both hold the 1% limit with room. A blank cell was not run.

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
     - 1.56%
     - 1.20%
     - 1.32%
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
     - 0.517%
     -
     -
     - 1%
   * - Source matching
     - sigma of isource0 against isource1, 30 samples, untrimmed
     - 0.400%
     -
     -
     - 1%
   * - Enabled supply current into vdd
     - code 16, sourced current included, iptat's own branches included
     - 125.9 uA
     - 107.5 uA
     - 148.6 uA
     - 190 uA at tt
   * - Power-down supply current into vdd
     - worst of four entries into deep power-down
     -
     -
     - 0.219 uA
     - 0.5 uA at fast
   * - Standby supply current into vdd
     - code 16, from a transient
     - 37.2 uA
     - 32.0 uA
     - 43.9 uA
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
     - 1 us and 1 ms ramps, code 0, 10 samples, iptat included
     - 8.07 uA
     - 6.01 uA
     - 9.58 uA
     - at least 5 uA
   * - Core current in standby
     - 3 us after standby rises in deep power-down, and after a 1 us ramp in standby, 10 samples, lowest
     - 8.62 uA
     - 7.62 uA
     - 9.94 uA
     - at least 5 uA
   * - Outputs in standby
     - the same two starts, highest output, iptat included, 10 samples
     - 0.08 nA
     - 0.34 nA
     - 0.93 nA
     - 10 nA
   * - Injector current in standby
     - the same two starts, 10 samples, highest
     - 0.28 nA
     - 0.0004 nA
     - 15.6 nA
     - 100 nA
   * - PTAT loop current after a supply ramp
     - 1 us and 1 ms ramps, 10 samples, lowest
     - 1.23 uA
     - 0.856 uA
     - 1.65 uA
     - at least 0.5 uA
   * - PTAT injector current once released
     - 1 us and 1 ms ramps, 10 samples, highest
     - 0.32 nA
     - 0.0005 nA
     - 17.1 nA
     - 100 nA
   * - PTAT loop current in standby
     - the two standby starts, 10 samples, lowest
     - 1.23 uA
     - 0.856 uA
     - 1.65 uA
     - at least 0.5 uA
   * - PTAT injector current in standby
     - the two standby starts, 10 samples, highest
     - 0.32 nA
     - 0.0005 nA
     - 17.1 nA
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
     - codes 7, 13, 22 and 31 at supplies and temperatures off the fit, iptat included
     - 0.46%
     - 0.39%
     - 0.46%
     - 3%

The wake-up figures are in the tables under Wake-up sequence and Standby sequence, and the controller's in its own section.

The specification's supply row counts the current into vdd alone. The controller's clock current on vddd (up to 52.4 uA, see Controller) is not part of it.

PTAT output
-----------

iptat is a 10 uA sink at 27 C that is proportional to absolute temperature, for the VCO's bias. It comes from a leaf of its own, krevo_ptat, with its own loop and start-up cell, and the trim code does not act on it. A 1 : 16 PMOS pair near weak inversion sets n Vt ln(16) across 13 rppd units, so the loop carries about 1.25 uA at 27 C. rppd's +170 ppm/K is the smallest temperature coefficient of the kit's resistors, and it leaves the ratio I(85 C) / I(-40 C) within 1.8% of the ideal 358.15 / 233.15 at every corner. Each side of the loop's NMOS mirror has a self-cascode, so the diode side does not take the supply step. An output branch copies MP1 through a cascode into a diode, and an eight-unit copy of that diode under its own self-cascode is the sink, held at 0.5 V like the others.

The loop runs in standby, so a wake from standby only releases the output branch. In both sleep modes pd cuts the output branch at its foot and pulls its diode's gate high, so iptat carries under 0.01 nA. In deep power-down pdd clamps the loop as well, and the second krevo_startup cell starts it on the next wake, as the first one starts the core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
   * - iptat at -40 C and 85 C
     - corner's process and supply
     - 7.58 uA, 11.77 uA
     - 6.64 uA, 10.38 uA
     - 8.72 uA, 13.52 uA
     -
   * - Slope I(85 C) / I(-40 C)
     - against 358.15 / 233.15 = 1.536
     - 1.552 (1.04%)
     - 1.563 (1.75%)
     - 1.550 (0.91%)
     - 5%
   * - iptat at 27 C and 1.2 V
     - untrimmed, corner's process
     - 9.86 uA (1.41%)
     - 8.74 uA (12.56%)
     - 11.24 uA (12.42%)
     - 12% at tt, 20%
   * - iptat movement over supply
     - 1.08 to 1.32 V at the corner's temperature
     - 1.04%
     - 1.16%
     - 1.42%
     - 3%

The value follows rppd's sheet resistance, which the slow and fast corners take at its wcs and bcs extremes, so iptat sits about 12.5% low at slow and 12.4% high at fast. If the VCO needs a tighter value, trim it there. The rows are judged at each corner's nominal devices. Mismatch spreads the slope: 10 samples of the extracted leaf alone give a sigma of 0.046 at slow and 0.042 at fast, with ratios from 1.518 to 1.642 at slow, so a part can fall outside the 5% band that the nominal corners hold (``signoff sim signoff/krevo_ptat.toml ptat_leaf --corner slow --samples 10``, and ``--corner fast``, 2026-12-26). Most of the spread comes from the weak-inversion offsets of MP1 against MPO and of the NMOS mirror.

.. image:: ptat_temperature.png

The curve comes from ``make plots`` on the schematic at typical and 1.2 V, beside the ideal line through 10 uA at 27 C.

Output noise
------------

The noise bench runs ngspice's .noise at the operating point of the enabled macro at code 16 and reads the current noise of one sink, one source and iptat through 0 V ammeters. The 1 kOhm holds of the test fixture are made noiseless, so the figures belong to the macro alone. These are small-signal estimates with no limit (``signoff run signoff/krevo.toml``, noise bench, extracted macro).

.. list-table::
   :header-rows: 1

   * - Output
     - Corner
     - 1 kHz (pA/rtHz)
     - 100 kHz (pA/rtHz)
     - 1 MHz (pA/rtHz)
     - 1 kHz to 10 MHz (nA rms)
   * - isink0
     - tt
     - 25.6
     - 4.54
     - 3.39
     - 7.58
   * - isink0
     - slow
     - 24.0
     - 4.20
     - 3.16
     - 7.13
   * - isink0
     - fast
     - 27.6
     - 4.91
     - 3.63
     - 8.07
   * - isource0
     - tt
     - 29.7
     - 5.02
     - 3.75
     - 9.05
   * - isource0
     - slow
     - 27.6
     - 4.62
     - 3.46
     - 8.37
   * - isource0
     - fast
     - 32.4
     - 5.47
     - 4.05
     - 9.77
   * - iptat
     - tt
     - 104
     - 16.8
     - 11.5
     - 25.2
   * - iptat
     - slow
     - 84.0
     - 13.7
     - 9.43
     - 20.6
   * - iptat
     - fast
     - 123
     - 19.6
     - 13.3
     - 29.1

The densities fall with frequency up to about 100 kHz, as flicker noise does, and flatten above it. iptat is about four times noisier than the trimmed outputs, because its loop runs on 1.25 uA and the output branch multiplies the loop's noise by eight on the way to the pin.

.. image:: noise.png

The plot comes from ``make plots``, which runs the noise bench itself on the schematic at typical.

Real-number model
-----------------

model/krevo_bias.sv is a SystemVerilog real-number model of the macro for the radio's digital simulations. It has the macro's pins, standby included, with vdd and the temperature as real inputs and every output as a real current in amperes. Its equations follow the circuit:

.. code-block:: text

   core(code) = core_ua / (1 - sum of trim_g[b] over the set bits b of code)
   I_k        = core(code) * ratio_k * (1 + supply1_k dV + supply2_k dV^2)
                                     * (1 + temp1_k dT + temp2_k dT^2) * 1e-6
   t_wake     = wake_ns * core(16) / core(code)            after deep power-down
   t_standby  = standby_wake_ns * core(16) / core(code)    after a short wake
   iptat      = ptat_ua * (1 + supply1_iptat dV + supply2_iptat dV^2)
                        * (1 + temp1_iptat dT + temp2_iptat dT^2) * 1e-6

Here dV is vdd less 1.2 V and dT the temperature less 27 C. Each set bit shorts its segment and removes its share of the array's resistance at code 0, and the core current goes as the array's conductance. Every output is 0 while pd_n is low and steps to its value t_wake after pd_n rises, or t_standby after it rises from standby on a core that has run on its present code for at least t_wake. itest is on only while test_en is high. iptat follows neither the code nor the core current, since its loop is separate, and it has wake times of its own: it steps to its value ptat_wake_ns after pd_n rises, or ptat_standby_wake_ns after a rise from standby once its loop has run for ptat_wake_ns.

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
     - 639.9 ns
     - 722.9 ns
     - 486.9 ns
   * - standby wake time at code 16 (standby_wake_ns)
     - 239.9 ns
     - 233.9 ns
     - 242.9 ns
   * - iptat at 27 C and 1.2 V (ptat_ua)
     - 9.859 uA
     - 8.744 uA
     - 11.242 uA
   * - iptat temperature slope (temp1_iptat)
     - 3388 ppm/K
     - 3440 ppm/K
     - 3376 ppm/K
   * - iptat supply slope (supply1_iptat)
     - 0.043 /V
     - 0.046 /V
     - 0.044 /V
   * - iptat wake time (ptat_wake_ns, ptat_standby_wake_ns)
     - 763.9 ns, 159.9 ns
     - 833.9 ns, 194.9 ns
     - 704.9 ns, 144.9 ns

The model bench (bench/model.tcl) fits the parameters at the corner that it runs at. It reads ten operating points of the extracted leaves: codes 0, 1, 2, 4, 8 and 16 at 27 C and 1.2 V, and code 16 at 1.08 and 1.32 V and at -40 and 85 C, with vddd at 1.2 V. The wake time is the settle time to 1% at code 16 in a transient of the whole extracted macro with pd_n from a source, and the standby wake time the same after a wake from standby, from a second transient that also wakes at codes 0 and 31 for the comparison below. The bench then trims the transistors and the model with the same search and compares their trimmed outputs at 1.14 and 1.26 V and at 0 and 60 C, points that the fit never read. The model row in the table above is the worst difference of the six outputs. The iptat terms are fitted through the same code-16 points at 27 C, 1.08 and 1.32 V, -40 and 85 C, and the model_codes row compares iptat with the others at the points off the fit, where the two lie within 0.05% of each other. iptat's wake times come from the same two transients, as the last time iptat lies outside 1% of its final value.

The model leaves out the following:

- noise of every kind
- mismatch: outputs of one kind carry the same current, and the fit runs without mismatch
- the settling shape: the outputs step to their value at t_wake, with no slewing and no overshoot (the trimmed outputs overshoot by a few percent at typical, and iptat by several times its final value after deep power-down)
- vddd, which the fit holds at 1.2 V (the level shifters make the outputs nearly independent of it), and the supply currents
- cross terms between supply, temperature and code, beyond what the product of the three factors gives
- anything outside 1.08 to 1.32 V and -40 to 85 C, where no point was fitted

Its wake times are the transistors' own at code 16 and the corner of its parameter file. At other codes it scales the trimmed outputs' times by the core current, which the transistors follow only in part: against a copy of the wakeup bench on the extracted macro that judges the six trimmed outputs alone, the model lies within 1.3% at code 16 at tt and fast, and at codes 0 and 31 it is off by up to 22% long (fast, code 0) and 33% short (fast, code 31). The scratch copy gave no figure at slow. The standby wake hardly depends on the code in the transistors, so there the scaling is off by more, up to 19.8% over codes 16, 0 and 31 (standby_agree_pct of the model bench, ``signoff run signoff/krevo.toml``, 2026-12-26). iptat's wake time does not scale with the code, and it lies within 1% of the wakeup bench, where iptat settles last at every code. Use the model to sequence the radio, and use the transistor figures under Wake-up sequence and Standby sequence for timing margins.

Typical curves
--------------

At typical and code 16 the untrimmed output falls steadily with temperature, from 10.28 uA at -40 C to 9.80 uA at 85 C, and it rises with the supply by 1.5% to 2.0% from 1.08 to 1.32 V, depending on the temperature (schematic, ``make plots``).

.. image:: current_temperature.png

.. image:: current_supply.png

The plots come from ``make plots`` (doc/plots.tcl), which runs ngspice on the schematic netlists at the typical corner.

Layout
------

The macro is 351.95 um by 130.18 um (45,814 um2, bounding box), down from 485.1 um by 240.8 um (116,805 um2) before the floorplan was compacted. The areas below and the rule figures come from ``signoff run signoff/krevo_bias.toml`` and each leaf's configuration on 2026-12-26, on the drawn layout. The leaves sit in three abutting rows with a routing channel between each two: the output bank, the PTAT loop's start-up cell and the input stages at the bottom, the cascode generator and the PTAT leaf in the middle, and the core with its start-up cell beside the trim array at the top. The trim array is mirrored, so that its rs pin meets the core. Each pin leaves on the edge nearest its block: the outputs, pd_n, standby and test_en on Metal4 at the bottom edge, the trim bits and iptat on Metal5 at the top edge, and vdd and vss on Metal3 spines along the left edge. The leaves take 34,344 um2 together, 75% of the macro.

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
     - 8,969 um2
     - sink and source mirrors folded into two common-centroid rows each, with cascodes and dummies, standby pull-ups
   * - krevo_casgen
     - 3,276 um2
     - vpd copies beside their diode, cascode bias diodes, the standby copies
   * - krevo_startup
     - 563 um2, placed twice
     - sense copy, pull-up, injector; one for the core, one for the PTAT loop
   * - krevo_ptat
     - 3,306 um2
     - PMOS pair and output copies, self-cascoded NMOS mirror, 13 rppd units in one row, output sink, clamps
   * - krevo_inputs
     - 334 um2
     - pd_n, standby and test_en stages

Every leaf and the top pass the kit's DRC and LVS in their own configurations (``signoff run signoff/krevo_bias.toml`` and each leaf's configuration, 2026-12-26). The project's own rule measure finds every N+ area within 8.55 um of a substrate tie (LU.b asks 20 um) and no wide-metal spacing below its rule, with 0.005 um of margin at the closest point.
