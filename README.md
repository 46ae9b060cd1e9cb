# Krevo

Krevo is a trimmed bias hard macro for a low-power 2.4 GHz transceiver on IHP SG13G2. It delivers four 10 uA sinks and two 10 uA sources to the LNA, mixer, VCO buffer and baseband, and it wakes from power-down to within 1% in well under 1.5 us, so the radio can sleep between packets. Every analog device is sg13_lv MOS or rsil on a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The devices are sized by gm/Id from lookup tables that a Tcl script builds from ngspice sweeps of the kit's typical models.

The current is set by a constant-gm core whose resistor is a five-bit trimmed rsil array. A wide-swing cascode generator turns the core current into four gate voltages, and a cascoded bank copies it to the outputs and to a replica, itest, that the trim procedure measures. This release is the first cut on transistors. The macro is not drawn yet, so every figure below is from the schematic, and the wake-up and matching rows, which the specification holds on the extracted layout, stand on the schematic until then.

## Block diagram

```
  trim4..trim0 (vddd)                 pd_n, test_en (vddd) -> input stages -> pd, pd_b, ten
        |                                                        |
  +-----+--------------+      +-------------------+  vbn vcn  +--+---------------------+
  | krevo_rtrim        |      | krevo_casgen      |---------->| krevo_bank             |--> isink0..3
  | rsil array, 5 NMOS |      | copies of the core|  vbp vcp  | 4 cascoded sinks       |--> isource0, isource1
  | switches, foot     |      | current, vbn diode|---------->| 2 cascoded sources     |--> itest
  +-----+--------------+      | at 4x, vcn, vbp,  |           | replica, gate clamps   |
        | rs                  | vcp (vcp from vng)|           +------------------------+
  +-----+--------------+ vpg  +---------^---------+
  | krevo_core         |----------------+ vng
  | M1 1x, M2 4x,      |
  | PMOS 1:1 mirror    |<--- kick until the core conducts --- krevo_startup
  +--------------------+
```

## Results

Every figure is from the schematic netlists with estimated wire loads, made by `signoff run signoff/krevo.toml` (which `make test` calls). Where that run reports only the worst corner of a row, and for the matching rows at slow and fast, which it runs at tt alone, the figures come from `signoff sim signoff/krevo.toml BENCH --corner CORNER` on the same decks and seeds. The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, rsil wcs, 1.08 V, -40 C, vddd 1.32 V) and fast (ff, rsil bcs, 1.32 V, 85 C, vddd 1.08 V). Mismatch rows use the fixed seeds that signoff supplies. Rows that are not met are listed in signoff/pending with their best figure.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Untrimmed error at code 16 (function_tt) | 5% at tt | 2.52% | | | met |
| Untrimmed error at code 16 (function) | 30% | 2.52% | 22.98% | 26.10% | met |
| Wake-up to 1% (wakeup) | 1.5 us | 360 ns | 380 ns | 339 ns | met on the schematic |
| Wake-up stretch | 0.5 us | 360 ns | 380 ns | 339 ns | met on the schematic |
| Core current after a 1 us ramp, 10 samples | at least 5 uA | 9.82 uA | 7.79 uA | 12.60 uA | met |
| Core current after a 1 ms ramp, 10 samples | at least 5 uA | 9.82 uA | 7.79 uA | 12.60 uA | met |
| Injector current once released, 10 samples | 100 nA | 0.57 nA | 0.001 nA | 25.9 nA | met |
| Core loop gain peak (loop) | 0.8 | 0.494 | 0.510 | 0.489 | met |
| Trimmed error, 30 samples at tt, nominal at slow and fast (trim) | 3% at tt | 1.71% | 0.03% (code 31) | 0.46% (code 1) | met |
| Trimmed error over supply and temperature (accuracy) | 12% | 5.97% | 6.04% | 5.16% | met |
| Output movement over 1.08 to 1.32 V (supply) | 3% | 8.27% | 10.23% | 6.91% | not met |
| Sink matching sigma, 30 samples | 1% | 0.44% | 0.59% | 0.34% | met on the schematic |
| Source matching sigma, 30 samples | 1% | 0.53% | 0.66% | 0.44% | met on the schematic |
| Enabled supply current (power_on) | 190 uA at tt | 118.0 uA | | | met |
| Power-down supply current (power_down) | 0.5 uA at fast | | | 0.153 uA | met |

The supply row is missed because the core's M2 pair sees the whole supply step on its drain, and this kit's lv NMOS has a relative output conductance near 0.3 per volt at 4 um in weak inversion, which long channels alone do not cure. doc/failures.rst gives the attempts. The real-number model, the controller and its flow, and the layout are not built yet and stand in signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply and ground; the power rows bound the current into vdd |
| pd_n | input, vddd level | low powers the macro down and clamps every bias gate; its rising edge starts the wake-up |
| trim4..trim0 | input, vddd level | trim code, trim4 most significant; a higher code raises the current |
| test_en | input, vddd level | turns on the itest replica; gated off inside the macro in power-down |
| isink0..isink3 | output | 10 uA sinks, specified with the pin at 0.5 V |
| isource0, isource1 | output | 10 uA sources, specified with the pin at vdd - 0.5 V |
| itest | output | 10 uA replica sink for the trim procedure, off unless test_en |

## Set-up

With the tools below on PATH and the kit under PDK_ROOT (default /opt/pdk), these two commands build and check the macro:

    make          # netlists, gm/Id tables, and the bias bench at typical
    make test     # unit tests, then signoff run on each configuration, then the pending list

`make sizing` prints the gm/Id sizing report, and `make plots` redraws the datasheet plots in doc/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list) |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists of the leaf schematics |
| tclsh 8.6 with tcltest | sizing, trim procedure, command benches and unit tests |
| GNU make | the build |
| IHP SG13G2 PDK | models, xschem symbols and standard-cell netlists |
| gnuplot | datasheet plots only |

The datasheet is doc/datasheet.rst, the review table doc/design_review.rst, and the notes on failed design attempts doc/failures.rst.
