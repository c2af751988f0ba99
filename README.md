# puftick

puftick is a 10-bit time-to-digital converter hard macro with a 78.125 ps LSB over 80 ns, on IHP SG13G2
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C, untrimmed). It times photon arrivals for a wearable
time-domain near-infrared oximeter.

A 400 MHz reference runs through a differential line of 32 identical elements. A delay-locked loop holds
the line delay at one reference period, so each element adds 78.125 ps. Each element is two
current-starved inverters driven in opposite phase with two small cross-coupled inverters holding the
phases apart, after the interpolator of "A 32 x 128 SPAD-257 TDC Receiver IC for Pulsed TOF Solid-State
3-D Imaging" (IEEE JSSC, 2020, section II.B). An event fires one sense-amplifier latch per tap, and the 32
decisions form a circular thermometer code whose rising front is the fine code. Two 5-bit counters on
opposite reference edges give the coarse code, and the output is stop minus start modulo 1024.

```
 clk_ref ─► clkin ──ref_p/ref_n──► array: 32 elements ──fb──► pfd ─up/dn─► cp ──vctrl──► bias
  (50 Ω)     │                      │ dummy ─refd──────────────►│            │ cap_cmim   │ vbn vbp
             └─clk_logic──► ctrl (SystemVerilog) ◄──lock_a/b────┘            └──────────► array
 start ─► evin ─row_start─► array start row (32 latches) ─therm_start[31:0]─► ctrl ──► code[9:0] valid over
 stop  ─► evin ─row_stop──► array stop row  (32 latches) ─therm_stop[31:0]──► ctrl ──► ready
 pd ──► clkin, bias, cp, pfd, evin, ctrl
```

## Results

Every figure of the first table is from the schematic, from one whole CI run (`bash .ci/run` on a clean
clone) of the commit that removed the codes and function rows from signoff/pending, on 2026-12-20, at
the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C). Mismatch figures are the worst of eight fixed-seed samples at tt. Rows that are
not met are listed in signoff/pending, and the figures that the model and the logic netlist will give
are not printed yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DLL static phase error (dll) | 23 ps | 19.0 | 3.7 | 11.6 | 35.5, not met |
| phase error over mismatch, worst of 8 samples (dll, project row) | 23 ps | 33.4, not met | | | |
| fine-code DNL, worst bin (dll) | 0.5 LSB | 0.22 | 0.03 | 0.13 | 0.42 |
| DNL over mismatch, worst of 8 samples (dll) | 0.5 LSB | 0.45 | | | |
| worst bin other than the wrap bin (dll) | | 0.022 | 0.010 | 0.013 | 0.047 |
| wake-up, pd release to ready (tdc) | 500 ns | 69 | 112 | 92 | 64 |
| first code after ready (tdc) | 1 LSB | 0 | 0 | 0 | 0 |
| eight codes against the ideal quantiser (tdc) | 1 LSB | 1 | 1 | 1 | 0 |
| conversions missing or more than 1 LSB off (tdc) | 0 | 0 | 0 | 0 | 0 |
| code shift under a 50 mV supply step (tdc, stretch) | 1 LSB | 0 | 0 | 0 | 0 |
| loop gain per cycle (dll) | 0.15 to 0.5 | 0.36 | 0.26 | 0.28 | 0.49 |
| element delay, fastest control (line) | 78.125 ps max | 42.5 | 68.6 | 70.1 | 29.0 |
| element delay, slowest control (line) | 78.125 ps min | 3,425 | 3,705 | 432,471 | 2,873 |
| held shift at the lock point (line, project row) | 0.8% | 0.40 | 0.43 | 0.52 | 0.37 |
| held shift, worst control (line, project row) | 0.8% | 1.66 | 1.64 | 1.90 | 1.48, all not met |
| charge pump UP against DN over the control range (cp, project row) | 2.3% | 23.1 | 19.8 | 24.1 | 27.3, all not met |
| latch flip point, sigma of 8 samples (latch, project row) | 3 ps | 2.0 | | | |
| power-down current (pd) | 0.5 uA | 0.046 | | | |
| power-down current at 105 C (pd, stretch) | 2 uA | | | | 2.93, not met |
| analog power, locked, 10 MHz conversions (power) | | 0.86 mW | | | |

The main function holds at every corner: the tdc bench converts all ten intervals within 1 LSB of an
ideal quantiser whose zero is the converter's own code edge, ignores a start before ready and gives no
code for a stop without a valid start. A whole CI run of the commit before, with the same figures, ended
SIGNOFF FAIL only on the two pending rows (codes, function) under which nothing failed any more. With
them removed, the run of the table ended SIGNOFF OPEN for both configurations in 50.7 minutes
(doc/simulation_cost.rst). Neither verdict is a sign-off. The planted element fault was added after it
and was checked by a run of the faults check alone.

The static phase error misses its row at ff_cold and on three of the eight mismatch samples. Matching
the pfd's two input paths (element 0 now takes a tap edge) removed a 7.4 ps offset that had hidden part
of the pump's error. Three feedback holds of the pump's dump node were built and missed the 12 ps target
(doc/design_notes.rst, holding the dump node).

The array is drawn (layout/array.py, 270.5 x 50.5 um, 36 columns) and passes DRC and LVS through
signoff/puftick_array.toml, which extracts it with capacitance only (1,780 devices). Its one row, the
extracted element delay at the fastest control, reads 83.0 ps at ss_hot and 85.2 ps at ss_cold against
78.125 ps, because the drawn wiring puts 6.0 to 7.3 fF on each tap side. The macro's benches still
simulate the schematic array.

Two planted faults are patches that signoff applies to a copy: one start latch drawn on the wrong tap
(tests/faults/start_latch_wrong_tap.patch), caught by LVS, and one starving NMOS of the element at
minimum width (tests/faults/element_starve_min.patch), caught by tune_fast in the line bench.

![array layout](doc/array_layout.png)

The analog power leaves out the logic, whose transistor netlist is not simulated yet, so the active
power row (1.5 mW) is pending. The power-down current leaves out the logic's leakage for the same
reason.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make tdc` | runs the whole macro at the typical corner from power-down release and prints its codes |
| `make test` | passes the tests: the measurement code (pytest) and the control logic (Icarus) |

`bash .ci/run` runs what CI runs: the tests, the array's layout script, then `signoff run` on each
configuration in signoff/ (both at once), then prints the open items of signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at every corner of signoff/puftick.limits.toml, an unchanged copy of the locked limits, and
holds each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason, and is not a sign-off.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the control logic in d_cosim and its test |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2_stdcell |
| signoff | sign-off of every row |
| Python 3 with pytest | bench scripts and their tests |
| KLayout (Python module), Magic and netgen | the array layout, its DRC, LVS and extraction through signoff |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, the array netlist and the top |
| rtl/ | control logic and its d_cosim wrapper |
| benches/ | the benches run by signoff and their measurement code |
| scripts/ | the array netlist generator |
| layout/ | the array's layout script, which writes its GDS and LVS netlist into build/ |
| signoff/ | the two configurations (the macro's benches, the drawn array), locked limits and the pending list |
| tests/ | tests of the measurement code and the control logic, with their inputs in tests/cases/ |
| doc/ | design review, design notes and simulation cost |
