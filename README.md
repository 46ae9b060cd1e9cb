# Krevo

Krevo is a trimmed bias hard macro for a low-power 2.4 GHz transceiver on IHP SG13G2. It delivers four 10 uA sinks and two 10 uA sources to the LNA, mixer, VCO buffer and baseband, and a 10 uA sink proportional to absolute temperature to the VCO. It wakes from deep power-down to within 1% in well under 1.5 us, or from standby, where the core and the PTAT loop keep running on about 37 uA, in under 0.3 us (extracted layout, see Results), so the radio can sleep between packets. Every analog device is sg13_lv MOS, rsil or rppd on a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The devices are sized by gm/Id from lookup tables that a Tcl script builds from ngspice sweeps of the kit's typical models, with a long-channel set for L from 1 to 16 um.

The current is set by a constant-gm core with a degenerated PMOS pair (K = 16) over a long NMOS mirror, whose resistor is a five-bit trimmed rsil array at vdd with PMOS shorting switches. A wide-swing cascode generator copies the core current from the degenerated branch into four gate voltages, and a cascoded bank copies it to the outputs and to a replica, itest, that the trim procedure measures. A separate constant-gm loop over rppd, with its own start-up cell, gives the untrimmed PTAT output iptat. Each block is drawn in its own Magic script, and a top script places and wires them into the macro, which is extracted and signed off as a whole.

## Block diagram

```
  trim4..trim0 (vddd)     pd_n, standby, test_en (vddd) -> krevo_inputs -> pd, pd_b, pdd, pdd_b, ten, ten_b
        |                                                        |
  +-----+---------------+     +--------------------+ vbn vcn  +--+---------------------+
  | krevo_rtrim         |     | krevo_casgen       |--------->| krevo_bank             |--> isink0..3
  | rsil array at vdd,  |     | vng copy into vpd, |  vbp vcp | 4 cascoded sinks       |--> isource0, isource1
  | 5 PMOS switches,    |     | vbn diode at 4x,   |--------->| 2 cascoded sources     |--> itest
  | 5 level shifters    |     | vcn, vcp           |          | replica, gate clamps,  |
  +-----+---------------+     +----^---------^-----+          | standby pull-ups       |
        | rs                   vpg |         | vng            +------------------------+
  +-----+---------------+          |         |
  | krevo_core          |----------+---------+
  | MP1 1x : MP2 16x    |
  | 8.7/16 um NMOS      |<--- inj, kick until the core conducts --- krevo_startup
  | mirror              |
  +---------------------+

  +---------------------+
  | krevo_ptat          |
  | MP1 1x : MP2 16x    |--> iptat
  | over 13 rppd units, |<--- vpt, kick until the loop conducts --- krevo_startup (second instance)
  | output branch x8    |
  +---------------------+

  pdd, high in deep power-down only: krevo_core, krevo_rtrim, both krevo_startup cells, the PTAT loop,
      the generator's core-side copies and the bank's standby pull-ups
  pd, high in deep power-down and in standby: the generator's lines, the bank's clamps, the test_en gate
      and the PTAT output branch
```

## Results

The figures below come from `signoff run signoff/krevo.toml` in `bash .ci/run` on a clean clone on 2026-12-26, with the fixed seeds that signoff supplies, on the drawn macro: every leaf and the top are Magic extractions with their wiring capacitance, and each figure is the worst over the corners that its row names, with that corner in parentheses. The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). The rows from wakeup_standby on are the project's own, for the standby mode, as are the PTAT rows (ptat_*, standby_ptat_*), the noise rows, wakeup_alive, ready_after_settle, trim_switch, trim_process, trim_dnl, model_codes and the start-up outputs row, which sit beside the specification's rows that they support. doc/datasheet.rst splits the figures by corner.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Untrimmed error at code 16 (function_tt) | 5% at tt | 0.29% | met |
| Untrimmed error at code 16 (function) | 30% | 17.46% (fast) | met |
| Wake-up from deep power-down to 1%, codes 16, 0 and 31, iptat included, pd_n from the controller (wakeup) | 1.5 us | 835.5 ns (slow) | met |
| Wake-up stretch goal | 0.5 us | 835.5 ns (slow) | not met (stretch) |
| ready after every output has settled (ready_after_settle) | at least 0 ns | 663.7 ns (slow) | met |
| Core current after a 1 us or 1 ms ramp, code 0, 10 samples | at least 5 uA | 7.62 uA (slow) | met |
| Injector current once released, 10 samples | 100 nA | 15.6 nA (fast) | met |
| Lowest output after a ramp, iptat included, 10 samples | at least 5 uA | 6.01 uA (slow) | met |
| Core loop gain peak (loop) | 0.8 | 0.388 (slow) | met |
| Trimmed error, 30 samples (trim) | 3% at tt | 1.56% | met |
| Trimmed error at the process corners, 10 samples each (trim_process) | 3% | 1.32% (fast) | met |
| Trimmed error over supply and temperature (accuracy) | 12% | 5.08% (fast) | met |
| Output movement over 1.08 to 1.32 V, codes 16 and 31 (supply) | 3% | 2.47% (slow) | met |
| Sink matching sigma, 30 samples | 1% (stretch 0.5%) | 0.517% (0.460% over 60 samples) | met, stretch not met over 30 samples |
| Source matching sigma, 30 samples | 1% (stretch 0.5%) | 0.400% (0.462% over 60 samples) | met, stretch met |
| Every output alive at wake-up (wakeup_alive) | 30% | 17.46% (fast) | met |
| Enabled supply current (power_on) | 190 uA at tt | 125.9 uA | met |
| Power-down supply current, worst of four entries, one from standby (power_down) | 0.5 uA at fast | 0.219 uA | met |
| MSB trim switch against one unit (trim_switch) | 0.1 | 0.072 (slow) | met |
| Model against transistors, trimmed (model) | 3% | 1.31% (fast) | met |
| Model against transistors, codes off the fit, iptat included (model_codes) | 3% | 0.46% (tt) | met |
| Largest trim step departure, fitted (trim_dnl) | 0.5 LSB | 0.24 LSB (fast) | met |
| Failed checks of the controller bench, both modes (logic_bench) | 0 | 0 | met |
| Unknown controller outputs after reset (logic_reset) | 0 | 0 | met |
| Controller setup slack, slow and fast, 5% derate (flow_setup) | at least 0 ns | 15.27 ns | met |
| Controller hold slack (flow_hold) | at least 0 ns | 0.109 ns | met |
| Controller routing violations (flow_route) | 0 | 0 | met |
| Wake-up from standby to 1%, codes 16, 0 and 31 and after an aborted wake, iptat included (wakeup_standby) | 500 ns | 268.5 ns (tt) | met |
| Wake-up from standby, stretch goal (wakeup_standby_stretch) | 250 ns | 268.5 ns (tt) | not met (stretch) |
| Supply current in standby, code 16 (standby_current) | 40 uA at tt | 37.2 uA | met |
| ready after every output has settled, wakes from standby (ready_after_settle_standby) | at least 0 ns | 231.5 ns (tt) | met |
| Every output alive after a wake from standby (standby_alive) | 30% | 17.46% (fast) | met |
| Standby current after a wake aborted 80 ns after release, against before (standby_abort) | 5% | 0.002% (tt) | met |
| Core current with standby raised in deep power-down or on a 1 us ramp, 10 samples (standby_start) | at least 5 uA | 7.62 uA (slow) | met |
| Largest output in those two starts, iptat included, 10 samples (standby_outputs_off) | 10 nA | 0.93 nA (fast) | met |
| Injector current in those two starts, 10 samples (standby_release) | 100 nA | 15.6 nA (fast) | met |
| iptat slope I(85 C) / I(-40 C) against 358.15 / 233.15 (ptat_slope) | 5% | 1.75% (slow) | met |
| iptat at 27 C and 1.2 V, untrimmed (ptat_value) | 20% | 12.56% (slow) | met |
| iptat at 27 C and 1.2 V, untrimmed, typical (ptat_value_tt) | 12% at tt | 1.41% | met |
| iptat movement over 1.08 to 1.32 V (ptat_supply) | 3% | 1.42% (fast) | met |
| PTAT loop current after a 1 us or 1 ms ramp, 10 samples (ptat_startup_1us, ptat_startup_1ms) | at least 0.5 uA | 0.856 uA (slow) | met |
| PTAT injector current once released, 10 samples (ptat_startup_release) | 100 nA | 17.1 nA (fast) | met |
| PTAT loop current in the two standby starts, 10 samples (standby_ptat_start) | at least 0.5 uA | 0.856 uA (slow) | met |
| PTAT injector current in those two starts, 10 samples (standby_ptat_release) | 100 nA | 17.1 nA (fast) | met |
| Output noise, 1 kHz to 10 MHz, code 16 (noise_isink0, noise_isource0, noise_iptat) | reported | 8.07, 9.77 and 29.1 nA rms (fast) | reported |
| Macro area, bounding box | reported | 45,814 um2 (116,805 um2 before the compact floorplan) | reported |

The top's own configuration, `signoff run signoff/krevo_bias.toml`, checks DRC and LVS on every leaf and the top, judges the wake-up again on the extracted macro (835.5 ns at slow) and runs the project's rule measure: the largest distance from an N+ area to a substrate tie is 8.55 um against 20 um, and the smallest margin beside a wide metal line is 0.005 um with no violation. Every leaf's own configuration ends SIGNOFF PASS on the extracted leaf. The PTAT leaf's own configuration, signoff/krevo_ptat.toml, judges its slope, value, supply movement, leakage in both sleep modes, wake times and start on the leaf alone.

The matching stretch goal is met for the sources and missed for the sinks on the 30 samples that the sign-off draws (0.517%), after the bank's mirrors were folded into two rows. A run with `signoff sim signoff/krevo.toml match --corner tt --samples 60` on 2026-12-26 gives a sigma of 0.460% for the sinks and 0.462% for the sources, so over 60 samples both hold the stretch goal. The crossing runs in doc/crossings.rst hold every row at every crossing that the specification's ranges allow, and every bench there ran again on the compact floorplan with the PTAT leaf. The slowest wake-up from deep power-down there is 992.5 ns (ss, 85 C, 1.08 V) and from standby 328.5 ns. The controller's clock current on vddd is given in the datasheet beside the vdd rows, from the flow's power report.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply and ground; the power rows bound the current into vdd |
| pd_n | input, vddd level | low puts the macro to sleep; its rising edge starts the wake-up |
| standby | input, vddd level | with pd_n low, high keeps the core and the trim array running while every output is off, for a short wake-up; low gives deep power-down, where every bias gate is clamped |
| trim4..trim0 | input, vddd level | trim code, trim4 most significant; a higher code raises the current |
| test_en | input, vddd level | turns on the itest replica; gated off inside the macro in power-down |
| isink0..isink3 | output | 10 uA sinks, specified with the pin at 0.5 V |
| isource0, isource1 | output | 10 uA sources, specified with the pin at vdd - 0.5 V |
| itest | output | 10 uA replica sink for the trim procedure, off unless test_en |
| iptat | output | sink proportional to absolute temperature for the VCO, 10 uA at 27 C and untrimmed, specified with the pin at 0.5 V; off in standby and deep power-down |

## Set-up

With the tools below on PATH and the kit under PDK_ROOT (default /opt/pdk), these two commands build and check the macro:

    make          # netlists, gm/Id tables, and the bias bench at typical
    make test     # unit tests, then signoff run on each configuration, then the pending list

`make layout` draws every leaf and the top into build/layout, `make model-params` fits the real-number model at the three corners and copies its parameter files into model/, `make sizing` prints the gm/Id sizing report, `make crossings` runs the crossing benches that doc/crossings.rst reports, and `make plots` redraws the datasheet plots and the layout picture in doc/. GDS, extraction output and waveforms stay in build/ and are never committed.

## Layout

Each leaf has its own Magic script in layout/, which places the kit's devices and draws its wires. layout/draw.tcl and layout/block.tcl hold the drawing procedures that the leaves share, and layout/resistors.tcl the resistor rows of the trim array and the PTAT leaf. The core's PMOS pair is one common-centroid array (MP1 at the centre, sixteen MP2 units around it, dummies at every island end), and its NMOS mirror is interdigitated with dummies at both ends. The bank's sinks, replica and vbn diode are folded into two common-centroid rows, the second the mirror image of the first, so that every device keeps one centroid; the sources and the vbp diode fold the same way. The rsil units lie side by side in one orientation with a dummy at each end inside a ring of substrate ties, and the PTAT leaf's rppd units lie the same way. The top script, layout/krevo_bias.tcl, places the leaves in three abutting rows: the bank, the PTAT start-up cell and the input stages at the bottom, the generator and the PTAT leaf in the middle, and the core with its start-up cell beside the mirrored trim array at the top, so that the array's rs pin meets the core. The bias lines run in the channels between rows on Metal2 with Metal3 risers, and a net that crosses a row takes one Metal4 column. The outputs and pd_n, standby and test_en leave on Metal4 at the bottom edge, under the bank and the input stages, and the trim bits and iptat on Metal5 at the top edge. The macro is 351.95 um by 130.18 um (45,814 um2), against 116,805 um2 for the stacked floorplan before it.

![Krevo layout](doc/layout.png)

The project's own rule measure (layout/rules.py, run through layout/rules.tcl) checks two of the kit's rules on every drawn GDS: LU.b (every N+ area outside NWell within 20 um of a substrate tie) and the wide-metal spacing. It prints the largest tie distance, the smallest spacing margin and the counts of violations, which the top's configuration judges.

## Controller and model

The controller, rtl/krevo_ctrl.sv, runs on vddd from the radio's 32 MHz reference. It synchronises the wake request, raises pd_n, counts 48 clock edges before it raises ready, and clears its count and ready whenever the request is withdrawn. A wake from standby on a core that has run for 48 edges on its present code counts 16 edges instead. It holds the trim and standby registers (reset values 16 and 0) and drives test_en. bench/logic.tcl runs its self-checking bench around the real-number model with each corner's parameters, and a reset test that counts unknown outputs, both in Icarus. flow/run.tcl takes it through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate, and prints the slack, the routing violations and the clock current in power-down. The wakeup and standby benches run it inside ngspice through d_cosim, so that pd_n and standby come from the controller.

The real-number model, model/krevo_bias.sv, gives each output against code, vdd and temperature, iptat against vdd and temperature alone, and the wake-up delays from deep power-down and from standby, with iptat's own. bench/model.tcl fits its parameters at each corner to operating points of the extracted leaves and two wake-up transients of the extracted macro, trims both the model and the transistors with trim/trim.tcl, and compares them where the fit has no point. The datasheet gives its equations and what it leaves out.

## Planted faults

Each configuration's [[fault]] entries apply a patch from tests/faults/ to a copy of the project and must turn a passing row into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| startup_sense_drain.patch | the start-up sense device's drain on the injector node | standby_release, on the standby start's short bench |
| rtrim_msb_tap.patch | the MSB trim switch drawn onto the rsil array two units early | trim_dnl, from the model's fitted segment shares |
| controller_count_kept.patch | the wake-up count kept through a withdrawn request | logic_bench |
| bank_dummy_open.patch | a dummy of the output bank left unconnected | LVS of krevo_bank |
| startup_plain_pd.patch | the start-up cell left on the plain power-down signal, so that the core never starts when standby is raised in deep power-down | standby_start |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list) |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | the leaf and top layouts, run from layout/*.tcl |
| Python with the klayout module ($PYTHON_EXE) | the rule measure, the rule test cases and the layout picture |
| tclsh 8.6 with tcltest | sizing, trim procedure, command benches and unit tests |
| GNU make | the build |
| IHP SG13G2 PDK | models, xschem symbols, Magic technology and standard-cell netlists |
| Icarus Verilog 13 | the real-number model, the controller's benches, and the controller inside ngspice through d_cosim |
| Yosys and OpenROAD, through OpenROAD-flow-scripts in $FLOW_HOME | the controller's flow |
| gnuplot | datasheet plots only |

The datasheet is doc/datasheet.rst, the review table doc/design_review.rst, the notes on failed design attempts doc/failures.rst, and the crossing runs doc/crossings.rst.
