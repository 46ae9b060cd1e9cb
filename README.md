# Krevo

Krevo is a trimmed bias hard macro for a low-power 2.4 GHz transceiver on IHP SG13G2. It delivers four 10 uA sinks and two 10 uA sources to the LNA, mixer, VCO buffer and baseband, and it wakes from power-down to within 1% in well under 1.5 us, so the radio can sleep between packets. Every analog device is sg13_lv MOS or rsil on a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The devices are sized by gm/Id from lookup tables that a Tcl script builds from ngspice sweeps of the kit's typical models, with a long-channel set for L from 1 to 16 um.

The current is set by a constant-gm core with a degenerated PMOS pair (K = 16) over a long NMOS mirror, whose resistor is a five-bit trimmed rsil array at vdd with PMOS shorting switches. A wide-swing cascode generator copies the core current from the degenerated branch into four gate voltages, and a cascoded bank copies it to the outputs and to a replica, itest, that the trim procedure measures. Each block is drawn in its own Magic script, and a top script places and wires them into the macro, which is extracted and signed off as a whole.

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

  pdd, high in deep power-down only: krevo_core, krevo_rtrim, krevo_startup, the generator's core-side copies
      and the bank's standby pull-ups
  pd, high in deep power-down and in standby: the generator's lines, the bank's clamps and the test_en gate
```

## Results

Two runs on 2026-12-25 give the figures below, with the same decks and the fixed seeds that signoff supplies. The extracted column is from `signoff run signoff/krevo.toml` (which `make test` calls), where every leaf and the top are Magic extractions of the drawn layout with their wiring capacitance; its wake-up figures come from `signoff sim signoff/krevo.toml wakeup --corner C` on the released wakeup bench, whose controller build and code order changed after that run. The schematic column is from `signoff sim signoff/krevo.toml BENCH ... --schematic` on the xschem netlists, which carry no wire loads once a block is drawn. The controller's rows have no transistors and so no schematic column. The model rows read the extracted leaves in the extracted column and the schematic leaves in the other. Each figure is the worst over the corners that the row names, with that corner in parentheses. The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). doc/datasheet.rst splits the extracted figures by corner.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| Untrimmed error at code 16 (function_tt) | 5% at tt | 0.32% | 0.32% | met |
| Untrimmed error at code 16 (function) | 30% | 17.61% (fast) | 17.61% (fast) | met |
| Wake-up to 1%, codes 16, 0 and 31, pd_n from the controller (wakeup) | 1.5 us | 711.5 ns (slow) | 875.5 ns (slow) | met |
| Wake-up stretch goal | 0.5 us | 711.5 ns (slow) | 875.5 ns (slow) | not met (stretch) |
| ready after every output has settled (ready_after_settle) | at least 0 ns | 787.5 ns (slow) | 620.2 ns (slow) | met |
| Core current after a 1 us or 1 ms ramp, code 0, 10 samples | at least 5 uA | 7.64 uA (slow) | 7.62 uA (slow) | met |
| Injector current once released, 10 samples | 100 nA | 14.8 nA (fast) | 16.0 nA (fast) | met |
| Lowest output after a ramp, 10 samples | at least 5 uA | 6.84 uA (slow) | 6.85 uA (slow) | met |
| Core loop gain peak (loop) | 0.8 | 0.376 (tt), 0.369 (fast); slow not measured, see below | 0.388 (slow) | met |
| Trimmed error, 30 samples (trim) | 3% at tt | 1.57% | 1.71% | met |
| Trimmed error at the process corners, 10 samples each (trim_process) | 3% | 1.56% (fast) | 1.90% (slow) | met |
| Trimmed error over supply and temperature (accuracy) | 12% | 5.08% (fast) | 5.09% (fast) | met |
| Output movement over 1.08 to 1.32 V, codes 16 and 31 (supply) | 3% | 2.50% (slow) | 2.50% (slow) | met |
| Sink matching sigma, 30 samples | 1% (stretch 0.5%) | 0.44% | 0.42% | met, stretch met |
| Source matching sigma, 30 samples | 1% (stretch 0.5%) | 0.55% | 0.41% | met; stretch met on the extracted layout only |
| Every output alive at wake-up (wakeup_alive) | 30% | 17.61% (fast) | 17.61% (fast) | met |
| Enabled supply current (power_on) | 190 uA at tt | 119.4 uA | 119.4 uA | met |
| Power-down supply current (power_down) | 0.5 uA at fast | 0.171 uA | 0.167 uA | met |
| MSB trim switch against one unit (trim_switch) | 0.1 | 0.072 (slow) | 0.072 (slow) | met |
| Model against transistors, trimmed (model) | 3% | 1.31% (fast) | 1.31% (fast) | met |
| Model against transistors, codes off the fit (model_codes) | 3% | 0.45% (tt) | 0.46% (fast) | met |
| Largest trim step departure, fitted (trim_dnl) | 0.5 LSB | 0.27 LSB (fast) | 0.24 LSB (fast) | met |
| Failed checks of the controller bench (logic_bench) | 0 | | 0 | met |
| Unknown controller outputs after reset (logic_reset) | 0 | | 0 | met |
| Controller setup slack, slow and fast, 5% derate (flow_setup) | at least 0 ns | | 15.27 ns | met |
| Controller hold slack (flow_hold) | at least 0 ns | | 0.097 ns | met |
| Controller routing violations (flow_route) | 0 | | 0 | met |
| Macro area, bounding box | reported | | 111,014 um2 | reported |

The top's own configuration, `signoff run signoff/krevo_bias.toml`, checks DRC and LVS on every leaf and the top, judges the wake-up again on the extracted macro (875.5 ns at slow, `signoff sim signoff/krevo_bias.toml wakeup --corner slow`) and runs the project's rule measure: the largest distance from an N+ area to a substrate tie is 8.74 um against 20 um, and the smallest margin beside a wide metal line is 0.005 um with no violation. Every leaf's own configuration ends SIGNOFF PASS with its one row on the extracted leaf.

The wiring capacitance of the drawn macro adds about 165 ns to the wake-up, which stays within 1.5 us but misses the 0.5 us stretch goal. The two columns differ most in the source matching. The extracted netlist holds every finger as a device with its own mismatch draw, where the schematic holds one multi-finger device, and this release has not worked out which of the two the kit's mismatch model reads as intended, so the sources' stretch goal counts as met on the extracted layout only. On the schematic at slow, the loop bench's operating point was not found with the KLU solver that the configurations use, so the bench now runs on the default solver. A scratch rerun of that deck with the default solver gave 0.388. The controller's clock current on vddd in power-down is given in the datasheet beside the vdd rows, from the flow's power report. The crossing runs in doc/crossings.rst hold every row at every crossing that the specification's ranges allow.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply and ground; the power rows bound the current into vdd |
| pd_n | input, vddd level | low powers the macro down; its rising edge starts the wake-up |
| standby | input, vddd level | with pd_n low, high keeps the core and the trim array running while every output is off, for a short wake-up; low gives deep power-down, where every bias gate is clamped |
| trim4..trim0 | input, vddd level | trim code, trim4 most significant; a higher code raises the current |
| test_en | input, vddd level | turns on the itest replica; gated off inside the macro in power-down |
| isink0..isink3 | output | 10 uA sinks, specified with the pin at 0.5 V |
| isource0, isource1 | output | 10 uA sources, specified with the pin at vdd - 0.5 V |
| itest | output | 10 uA replica sink for the trim procedure, off unless test_en |

## Set-up

With the tools below on PATH and the kit under PDK_ROOT (default /opt/pdk), these two commands build and check the macro:

    make          # netlists, gm/Id tables, and the bias bench at typical
    make test     # unit tests, then signoff run on each configuration, then the pending list

`make layout` draws every leaf and the top into build/layout, `make model-params` fits the real-number model at the three corners and copies its parameter files into model/, `make sizing` prints the gm/Id sizing report, `make crossings` runs the crossing benches that doc/crossings.rst reports, and `make plots` redraws the datasheet plots and the layout picture in doc/. GDS, extraction output and waveforms stay in build/ and are never committed.

## Layout

Each leaf has its own Magic script in layout/, which places the kit's devices and draws its wires. layout/draw.tcl holds the drawing procedures that the leaves share. The core's PMOS pair is one common-centroid array (MP1 at the centre, sixteen MP2 units around it, dummies at every island end), and its NMOS mirror is interdigitated with dummies at both ends. The bank's sinks, replica and vbn diode share one common-centroid row, and the sources and vbp diode another. The rsil units lie side by side in one orientation with a dummy at each end inside a ring of substrate ties. The top script, layout/krevo_bias.tcl, stacks the leaves with a routing channel between each two and takes every pin on Metal2 and Metal3 to a column on the left, where the macro's pins are labelled at the top edge.

![Krevo layout](doc/layout.png)

The project's own rule measure (layout/rules.py, run through layout/rules.tcl) checks two of the kit's rules on every drawn GDS: LU.b (every N+ area outside NWell within 20 um of a substrate tie) and the wide-metal spacing. It prints the largest tie distance, the smallest spacing margin and the counts of violations, which the top's configuration judges.

## Controller and model

The controller, rtl/krevo_ctrl.sv, runs on vddd from the radio's 32 MHz reference. It synchronises the wake request, raises pd_n, counts 48 clock edges before it raises ready, and clears its count and ready whenever the request is withdrawn. It holds the trim register (reset value 16) and drives test_en. bench/logic.tcl runs its self-checking bench around the real-number model with each corner's parameters, and a reset test that counts unknown outputs, both in Icarus. flow/run.tcl takes it through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate, and prints the slack, the routing violations and the clock current in power-down. The wakeup bench runs it inside ngspice through d_cosim, so that pd_n comes from the controller.

The real-number model, model/krevo_bias.sv, gives each output against code, vdd and temperature, and the wake-up delay. bench/model.tcl fits its parameters at each corner to operating points of the extracted leaves and one wake-up transient of the extracted macro, trims both the model and the transistors with trim/trim.tcl, and compares them where the fit has no point. The datasheet gives its equations and what it leaves out.

## Planted faults

Each configuration's [[fault]] entries apply a patch from tests/faults/ to a copy of the project and must turn a passing row into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| startup_sense_drain.patch | the start-up sense device's drain on the injector node | startup_release |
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
